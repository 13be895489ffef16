hsls model, slopes of the buffer's sense inverters for the jitter estimate
* the model bench writes the corner's header, the buffer's schematic and the point's .param and
* .temp lines above this body; slope is the latch node's 20 to 80% time, taken from the core at the
* same point
.param vssh=0 cload=1p slope=0.5n

Vvssh vssh 0 {vssh}
Vvh vh vssh {vh}

* latch nodes as ramps of the latch's own slope, rising at 10 ns and falling at 30 ns
.param ramp={slope/0.6}
Vq q_source vssh pwl(0 0 10n 0 {10n+ramp} {vh} 30n {vh} {30n+ramp} 0)
Vqb qb_source vssh pwl(0 {vh} 10n {vh} {10n+ramp} 0 30n 0 {30n+ramp} {vh})
Rq q_source q 100
Rqb qb_source qb 100

Xbuffer vh vssh q qb out hsls_buffer
Cload out vssh {cload}

.csparam sense_high={vssh+0.6*vh} sense_low={vssh+0.4*vh} sense_step={0.2*vh}
.control
set num_threads=1
save v(xbuffer.q_n) v(xbuffer.qb_n)
tran 10p 50n 0 20p
meas tran rise_sense_high when v(xbuffer.q_n)=$&sense_high fall=1 from=5n
meas tran rise_sense_low when v(xbuffer.q_n)=$&sense_low fall=1 from=5n
meas tran fall_sense_high when v(xbuffer.qb_n)=$&sense_high fall=1 from=25n
meas tran fall_sense_low when v(xbuffer.qb_n)=$&sense_low fall=1 from=25n
let rise_sense_slope = sense_step/(rise_sense_low - rise_sense_high)
let fall_sense_slope = sense_step/(fall_sense_low - fall_sense_high)
print rise_sense_slope fall_sense_slope
.endc
.end
