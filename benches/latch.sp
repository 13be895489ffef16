hsls latch hold and flip, current drawn out of one mirror diode
.include ../cells/hsls_core.spice

.param vssh=0 high={1.5*vdd} rsource=500
.param reset_first=1 draw_set=0 draw_reset=0

Vvdd vddl 0 {vdd}
Vvssh vssh 0 {vssh}
Vvh vh vssh {vh}

* bias from a diode on VDDL, 10 uA drawn out of it
Xref pb pb vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iref pb 0 10u

* starting state
* one reset or set pulse and its replica, then every gate stays low through the driver's resistance
Vsetg setg_source 0 pwl(0 0 2n 0 2.1n {high*(1-reset_first)} 7n {high*(1-reset_first)} 7.1n 0)
Vrstg rstg_source 0 pwl(0 0 2n 0 2.1n {high*reset_first} 7n {high*reset_first} 7.1n 0)
Vrepg repg_source 0 pwl(0 0 7.1n 0 7.2n {high} 8.6n {high} 8.7n 0)
Rsetg setg_source setg {rsource}
Rrstg rstg_source rstg {rsource}
Rrepg repg_source repg {rsource}

Xcore vddl 0 vh vssh pb setg rstg repg q qb out hsls_core
Cload out vssh 1p

* well junctions of the drawn floating well: deep n-well to substrate, latch p-well to deep n-well
Xdnw 0 vh sky130_fd_pr__model__parasitic__diode_ps2dn area=5084 perim=285.8
Xpw vssh vh sky130_fd_pr__model__parasitic__diode_pw2dn area=1229 perim=144.8

* current drawn out of one diode node
* the sources reach the core's own nets by their hierarchical names, which the extracted core keeps
Idraw_set xcore.ds 0 pwl(0 0 20n 0 21n {draw_set} 70n {draw_set} 71n 0)
Idraw_reset xcore.dr 0 pwl(0 0 20n 0 21n {draw_reset} 70n {draw_reset} 71n 0)

.csparam band={0.1*vh} supply={vh}
.control
set num_threads=1
save v(q) v(qb) v(out) v(vssh) v(vh) v(xcore.ds) v(xcore.dr)
echo "side current before after out_low out_high drive" > latch.txt

* bisection for each side
* side 1 draws out of DS with the latch reset, side 0 out of DR with the latch set. The first step
* takes the top of the range, which must flip the latch, and each later step halves the bracket.
* Measures go to a file because the loop repeats their names, and comparisons use gt and lt
* because < and > redirect in a control section.
let top = 200e-6
let side = 1
repeat 2
  let holds = 0
  let fails = top
  let current = top
  alterparam reset_first = $&side
  repeat 9
    let set_draw = current*side
    let reset_draw = current*(1 - side)
    alterparam draw_set = $&set_draw
    alterparam draw_reset = $&reset_draw
    reset
    tran 20p 90n 0 100p
    let latch = v(q) - v(qb)
    let level = v(out) - v(vssh)
    let gate = side*v(xcore.ds) + (1 - side)*v(xcore.dr)
    let diode = v(vh) - gate
    meas tran before find latch at=19n > measure.log
    meas tran after find latch at=90n > measure.log
    meas tran out_low min level from=19n to=90n > measure.log
    meas tran out_high max level from=19n to=90n > measure.log
    meas tran drive find diode at=69n > measure.log
    echo "$&side $&current $&before $&after $&out_low $&out_high $&drive" >> latch.txt
    if side gt 0
      let moved = out_high gt band
    else
      let moved = out_low lt supply - band
    end
    if (before*after lt 0) or moved
      let fails = current
    else
      let holds = current
    end
    let current = (holds + fails)/2
  end
  let side = side - 1
end
.endc
.end
