mt_strongarm resolve time, 10 mV and 5 mV, with kickback onto integrator-like inputs
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/mt_strongarm.spice
.include ../build/netlist/mt_srlatch.spice
.param vcm=1.4

* supply and clock, 50 ohm source with 50 ps edges
Vdd vdd 0 {vdd}
Vck ckg 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
Rck ckg ck 50

* inputs as the integrator presents them during hold: 200 fF MIM, 50 fF of wiring, a high source resistance
Vip sp 0 dc {vcm}
Vin sn 0 dc {vcm}
Rip sp inp 100k
Rin sn inn 100k
XCip inp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCin inn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
Cwip inp 0 50f
Cwin inn 0 50f

* trim code 16
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}

Xsampler inp inn ck outp outn t0 t1 t2 t3 t4 vdd 0 mt_strongarm

* loads: SR latch, two tap switch gates and 10 fF of wiring per output
Xlatch outp outn q qb vdd 0 mt_srlatch
XMtp1 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMtp2 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMtn1 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMtn2 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
Cwp outp 0 10f
Cwn outn 0 10f
Cwq q 0 8f
Cwqb qb 0 8f

.control
let supply = @vdd[dc]
let half = supply/2
let common = 1.4

* the second clock rise, at 1.5 ns, is measured
foreach input 10 5
  alter vip dc = common + $input*0.5e-3
  alter vin dc = common - $input*0.5e-3
  tran 1p 2.5n
  meas tran resolve trig v(ck) val=half rise=2 targ v(outp) val=half rise=1 td=1.4n
  meas tran return trig v(ck) val=half fall=2 targ v(outp) val=half fall=1 td=1.9n
  let differential = v(inp) - v(inn)
  let common_mode = (v(inp) + v(inn))/2
  meas tran before find differential at=1.45n
  meas tran lowest min differential from=1.45n to=2.45n
  meas tran highest max differential from=1.45n to=2.45n
  meas tran common_before find common_mode at=1.45n
  meas tran common_lowest min common_mode from=1.45n to=2.45n
  meas tran common_highest max common_mode from=1.45n to=2.45n
  meas tran supply_current avg i(vdd) from=1.5n to=2.5n
  let resolve_ps = resolve*1e12
  let return_ps = return*1e12
  let kick_mv = 1000*max(abs(highest - before), abs(lowest - before))
  let common_kick_mv = 1000*max(abs(common_highest - common_before), abs(common_lowest - common_before))
  let power_uw = -1e6*supply_current*supply
  if $input = 10
    echo "resolve_10mv_ps = $&resolve_ps"
    echo "return_to_zero_ps = $&return_ps"
    echo "kickback_differential_mv = $&kick_mv"
    echo "kickback_common_mv = $&common_kick_mv"
    echo "sampler_power_uw = $&power_uw"
  else
    echo "resolve_5mv_ps = $&resolve_ps"
  end
end
.endc
.end
