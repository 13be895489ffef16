hsls model, buffer stage: latch node to OUT
* the model bench writes the corner's header, the cells and the point's .param and .temp lines
* above this body; slope is the latch node's 20 to 80% time, taken from the core at the same point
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

.csparam q_level={vssh+vh/2} a1_high={vssh+0.6*vh} a1_low={vssh+0.4*vh} a1_step={0.2*vh}
.control
set num_threads=1
save v(q) v(out) v(xbuffer.a1)
tran 10p 50n 0 20p
meas tran rise_q when v(q)=$&q_level rise=1
meas tran rise_out when v(out)=$&q_level rise=1
meas tran fall_q when v(q)=$&q_level fall=1
meas tran fall_out when v(out)=$&q_level fall=1
meas tran rise_a1_high when v(xbuffer.a1)=$&a1_high fall=1
meas tran rise_a1_low when v(xbuffer.a1)=$&a1_low fall=1
meas tran fall_a1_low when v(xbuffer.a1)=$&a1_low rise=1
meas tran fall_a1_high when v(xbuffer.a1)=$&a1_high rise=1
let rise_a1_slope = a1_step/(rise_a1_low - rise_a1_high)
let fall_a1_slope = a1_step/(fall_a1_high - fall_a1_low)
let rise_buffer = rise_out - rise_q
let fall_buffer = fall_out - fall_q
print rise_buffer fall_buffer rise_a1_slope fall_a1_slope
.endc
.end
