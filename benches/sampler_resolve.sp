mt_strongarm resolve time after a decision of the opposite sign, early and main samplers at the lane's common modes
.include ../build/netlist/mt_strongarm.spice
.include ../build/netlist/mt_srlatch.spice

* supply; clocks through 50 ohm with 50 ps edges
* early sampler rises at 250 ps, main at 500 ps, integrator reset low over [775, 1000)
Vdd vdd 0 {vdd}
Vcke ckeg 0 pulse(0 {vdd} 225p 50p 50p 450p 1n)
Rcke ckeg cke 50
Vckm ckmg 0 pulse(0 {vdd} 475p 50p 50p 450p 1n)
Rckm ckmg ckm 50
Vrst rstg 0 pulse(0 {vdd} 0 50p 50p 700p 1n)
Rrst rstg rstb 50
Vrsti rstig 0 pulse({vdd} 0 0 50p 50p 700p 1n)
Rrsti rstig rst 50

* integrator as the lane presents it: 200 fF MIM and 50 fF of wiring a side, a reset PMOS to VDD (own supply),
* and the integrating current as high-impedance sinks, so kickback charge stays on the nodes
XCip inp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCin inn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
Cwip inp 0 50f
Cwin inn 0 50f
Vddi vddi 0 {vdd}
XMrp inp rstb vddi vddi sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=2.9 as=2.9 pd=24 ps=24 mult=1 m=1
XMrn inn rstb vddi vddi sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=2.9 as=2.9 pd=24 ps=24 mult=1 m=1
* half-size dummies on the opposite clock take back the charge the resets let go, so no node rises above VDD
XMdp inp rst inp vddi sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=1.45 as=1.45 pd=12 ps=12 mult=1 m=1
XMdn inn rst inn vddi sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=1.45 as=1.45 pd=12 ps=12 mult=1 m=1

* common-mode current over [50, 250) (i1) and [250, 465) (i2); differential charge over [70, 200)
* (ae, seen by both samplers) and over [270, 440) (am, seen by the main sampler alone)
Vw1 w1 0 pulse(0 1 50p 10p 10p 190p 1n)
Vw2 w2 0 pulse(0 1 250p 10p 10p 205p 1n)
Vdw1 dw1 0 pulse(0 1 70p 10p 10p 120p 1n)
Vdw2 dw2 0 pulse(0 1 270p 10p 10p 150p 1n)
* cycle 0 decides -prev, cycle 1 +prev, cycle 2 is the test
Vh0 h0 0 pwl(0 1 0.9n 1 0.91n 0)
Vh1 h1 0 pwl(0 0 0.9n 0 0.91n 1 1.9n 1 1.91n 0)
Vh2 h2 0 pwl(0 0 1.9n 0 1.91n 1)
Vi1 i1 0 dc 0
Vi2 i2 0 dc 0
Vprev prev 0 dc 0.15
Vxe xe 0 dc 0
Vxm xm 0 dc 0
Bae ae 0 V = v(prev)*(v(h1) - v(h0)) + v(xe)*v(h2)
Bam am 0 V = v(xm)*v(h2)
* 1.6 mA per volt of differential over the window, about the emulator's capacitance over the window's length
Bip inp 0 I = v(i1)*v(w1) + v(i2)*v(w2) - 0.8m*(v(dw1)*v(ae) + v(dw2)*v(am))
Bin inn 0 I = v(i1)*v(w1) + v(i2)*v(w2) + 0.8m*(v(dw1)*v(ae) + v(dw2)*v(am))

* trim code 16
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}

* the path's two samplers on the integrator, each with its SR latch
Xsae inp inn cke ep en t0 t1 t2 t3 t4 vdd 0 mt_strongarm
Xsam inp inn ckm mp mn t0 t1 t2 t3 t4 vdd 0 mt_strongarm
Xsre ep en qe qeb vdd 0 mt_srlatch
Xsrm mp mn qm qmb vdd 0 mt_srlatch

* loads: two tap switch gates and 10 fF of wiring per sampler output; each latch output drives a tap's
* switch pair and a hold flop, taken as two tap switch gates and 10 fF of wiring
XMtep1 0 ep 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMtep2 0 ep 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMten1 0 en 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMten2 0 en 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMtmp1 0 mp 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMtmp2 0 mp 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMtmn1 0 mn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMtmn2 0 mn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
Cwep ep 0 10f
Cwen en 0 10f
Cwmp mp 0 10f
Cwmn mn 0 10f
XMlqe1 0 qe 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMlqe2 0 qe 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMlqeb1 0 qeb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMlqeb2 0 qeb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMlqm1 0 qm 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMlqm2 0 qm 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMlqmb1 0 qmb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMlqmb2 0 qmb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
Cwqe qe 0 10f
Cwqeb qeb 0 10f
Cwqm qm 0 10f
Cwqmb qmb 0 10f

.control
let supply = @vdd[dc]
let half = supply/2
* the integrator's common mode at the early instant (VDD - 0.25 V) and at the main one (1.25 V)
let cm_early = supply - 0.25
* the lane's main-instant common mode is 1.28 / 1.23 / 1.34 V at tt / ss / ff (lane bench, integrator_common_mode)
let cm_main = 1.25
* every vector is made before the first run, so that the runs after it see it
let sizes = vector(2)
let sizes[0] = 0.010
let sizes[1] = 0.005
let size = 0
let sgn = 0
let set_e = 0
let set_m = 0
let target = 0
let worst_e = 0
let worst_m = 0
let worst_rz = 0
let worst_latch = 0
let worst_kick_d = 0
let worst_kick_c = 0
let jump = vector(2)
let wrong = 0
let t_e = 0
let t_m = 0
let t_rz = 0
let back = 0
let t_l = 0
let t_lb = 0
let k_d = 0
let k_c = 0
let size_mv = 0
let cme_v = 0
let cmm_v = 0
let right_e = 0
let right_m = 0
let kick = 0
let power_uw = 0
let prior = 0
let current1 = (supply - cm_early)*0.33e-12/200e-12
let current2 = (cm_early - cm_main)*0.33e-12/250e-12
let pass = 0
let cme = 0
let cmm = 0
alter vprev dc = 0
alter vxe dc = 0
alter vxm dc = 0
while pass < 3
  alter vi1 dc = current1
  alter vi2 dc = current2
  tran 5p 3n
  let cmv = (v(inp) + v(inn))/2
  meas tran cme find cmv at=2.225n
  meas tran cmm find cmv at=2.475n
  let current1 = current1 + (cme - cm_early)*0.33e-12/200e-12
  let current2 = current2 + (cmm - cm_main)*0.33e-12/250e-12 - (cme - cm_early)*0.33e-12/250e-12
  let pass = pass + 1
end
alter vi1 dc = current1
alter vi2 dc = current2
let cme_v = cme
let cmm_v = cmm
echo "common_mode_early_v = $&cme_v"
echo "common_mode_main_v = $&cmm_v"

* inputs of each sign after a 150 mV decision of the other sign; input set by three corrections
while size < 2
  let worst_e = 0
  let worst_m = 0
  let sgn = 0
  while sgn < 2
    let target = sizes[size]*(1 - 2*sgn)
    let prior = -0.15*(1 - 2*sgn)
    alter vprev dc = prior
    let set_e = target
    let set_m = 0
    let pass = 0
    while pass < 3
      alter vxe dc = set_e
      alter vxm dc = set_m
      tran 5p 3.5n
      let dif = v(inp) - v(inn)
      meas tran din_e find dif at=2.225n
      meas tran din_m find dif at=2.475n
      let cmv = (v(inp) + v(inn))/2
      if pass = 0
        let jump[sgn] = din_m - din_e
      end
      * slopes of the measured input against the settings, about 0.63 and 0.87
      let set_e = set_e + (target - din_e)*1.6
      let set_m = set_m + (target - din_m)*1.15
      let pass = pass + 1
    end
    * the last run is measured; its inputs are within a few percent of the target
    meas tran ep_end find v(ep) at=2.70n
    meas tran en_end find v(en) at=2.70n
    meas tran mp_end find v(mp) at=2.95n
    meas tran mn_end find v(mn) at=2.95n
    if sgn = 0
      let right_e = ep_end gt half and en_end lt half
      let right_m = mp_end gt half and mn_end lt half
    else
      let right_e = en_end gt half and ep_end lt half
      let right_m = mn_end gt half and mp_end lt half
    end
    * A return to zero is read only if the output is back below half before the sampler's next clock edge
    * (the window ends at the main one's); a sampler still high there has not worked, and both its figures
    * are set to 1 ns.
    if right_e
      if sgn = 0
        meas tran t_e trig v(cke) val=half rise=1 td=2.1n targ v(ep) val=half rise=1 td=2.1n
        meas tran t_l trig v(ep) val=half rise=1 td=2.1n targ v(qe) val=half rise=1 td=2.1n
        meas tran t_lb trig v(ep) val=half rise=1 td=2.1n targ v(qeb) val=half fall=1 td=2.1n
        meas tran back find v(ep) at=3.24n
      else
        meas tran t_e trig v(cke) val=half rise=1 td=2.1n targ v(en) val=half rise=1 td=2.1n
        meas tran t_l trig v(en) val=half rise=1 td=2.1n targ v(qe) val=half fall=1 td=2.1n
        meas tran t_lb trig v(en) val=half rise=1 td=2.1n targ v(qeb) val=half rise=1 td=2.1n
        meas tran back find v(en) at=3.24n
      end
      let t_l = max(t_l, t_lb)
      let t_rz = 1e-9
      if back lt half
        if sgn = 0
          meas tran t_rz trig v(cke) val=half fall=1 td=2.6n targ v(ep) val=half fall=1 td=2.6n
        else
          meas tran t_rz trig v(cke) val=half fall=1 td=2.6n targ v(en) val=half fall=1 td=2.6n
        end
      else
        echo "early sampler still high at its next clock edge"
        let t_e = 1e-9
      end
    else
      echo "early sampler decided wrong or not at all, input $&din_e V"
      let t_e = 1e-9
      let t_rz = 1e-9
      let t_l = 1e-9
    end
    if t_e > worst_e
      let worst_e = t_e
    end
    if t_rz > worst_rz
      let worst_rz = t_rz
    end
    if t_l > worst_latch
      let worst_latch = t_l
    end
    if right_m
      if sgn = 0
        meas tran t_m trig v(ckm) val=half rise=1 td=2.35n targ v(mp) val=half rise=1 td=2.35n
        meas tran back find v(mp) at=3.49n
      else
        meas tran t_m trig v(ckm) val=half rise=1 td=2.35n targ v(mn) val=half rise=1 td=2.35n
        meas tran back find v(mn) at=3.49n
      end
      let t_rz = 1e-9
      if back lt half
        if sgn = 0
          meas tran t_rz trig v(ckm) val=half fall=1 td=2.85n targ v(mp) val=half fall=1 td=2.85n
        else
          meas tran t_rz trig v(ckm) val=half fall=1 td=2.85n targ v(mn) val=half fall=1 td=2.85n
        end
      else
        echo "main sampler still high at its next clock edge"
        let t_m = 1e-9
      end
    else
      echo "main sampler decided wrong or not at all, input $&din_m V"
      let t_m = 1e-9
      let t_rz = 1e-9
    end
    if t_m > worst_m
      let worst_m = t_m
    end
    if t_rz > worst_rz
      let worst_rz = t_rz
    end
    * kickback: each input's largest excursion over its sampler's decision; the common mode from the main
    * instant, where the integrator holds
    meas tran lo_e min dif from=2.225n to=2.45n
    meas tran hi_e max dif from=2.225n to=2.45n
    meas tran lo_m min dif from=2.475n to=2.75n
    meas tran hi_m max dif from=2.475n to=2.75n
    meas tran cm_lo min cmv from=2.475n to=2.75n
    meas tran cm_at find cmv at=2.475n
    let k_d = 1000*max(abs(hi_e - din_e), abs(lo_e - din_e))
    if k_d > worst_kick_d
      let worst_kick_d = k_d
    end
    let k_d = 1000*max(abs(hi_m - din_m), abs(lo_m - din_m))
    if k_d > worst_kick_d
      let worst_kick_d = k_d
    end
    let k_c = 1000*abs(cm_lo - cm_at)
    if k_c > worst_kick_c
      let worst_kick_c = k_c
    end
    let sgn = sgn + 1
  end
  let size_mv = 1000*sizes[size]
  let worst_e = worst_e*1e12
  let worst_m = worst_m*1e12
  echo "inputs of $&size_mv mV after a decision of the other sign:"
  if size = 0
    echo "resolve_10mv_ps = $&worst_e"
    echo "resolve_10mv_ps = $&worst_m"
    let kick = 500*(jump[0] - jump[1])
    echo "kickback_early_to_main_mv = $&kick"
  else
    echo "resolve_5mv_ps = $&worst_e"
    echo "resolve_main_5mv_ps = $&worst_m"
  end
  let size = size + 1
end
let worst_rz = worst_rz*1e12
let worst_latch = worst_latch*1e12
echo "return_to_zero_ps = $&worst_rz"
echo "latch_delay_ps = $&worst_latch"
echo "kickback_differential_mv = $&worst_kick_d"
echo "kickback_common_mv = $&worst_kick_c"

* supply of both samplers and their latches over one period, halved
meas tran supply_current avg i(vdd) from=2n to=3n
let power_uw = -0.5e6*supply_current*supply
echo "sampler_power_uw = $&power_uw"
.endc
.end
