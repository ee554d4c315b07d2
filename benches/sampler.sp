mt_strongarm offset at the lane's common modes: raw at code 16, trimmed, trim step and span; early and main samplers on one integrator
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
* cycle 0 decides on the emulator's own small offset, cycle 1 is the test
Vh2 h2 0 pwl(0 0 0.9n 0 0.91n 1)
Vi1 i1 0 dc 0
Vi2 i2 0 dc 0
Vxe xe 0 dc 0
Vxm xm 0 dc 0
Bae ae 0 V = v(xe)*v(h2)
Bam am 0 V = v(xm)*v(h2)
* 1.6 mA per volt of differential over the window, about the emulator's capacitance over the window's length
Bip inp 0 I = v(i1)*v(w1) + v(i2)*v(w2) - 0.8m*(v(dw1)*v(ae) + v(dw2)*v(am))
Bin inn 0 I = v(i1)*v(w1) + v(i2)*v(w2) + 0.8m*(v(dw1)*v(ae) + v(dw2)*v(am))

* trim codes, static levels, one set a sampler
Vte0 te0 0 0
Vte1 te1 0 0
Vte2 te2 0 0
Vte3 te3 0 0
Vte4 te4 0 {vdd}
Vtm0 tm0 0 0
Vtm1 tm1 0 0
Vtm2 tm2 0 0
Vtm3 tm3 0 0
Vtm4 tm4 0 {vdd}

* the path's two samplers on the integrator, each with its SR latch
Xsae inp inn cke ep en te0 te1 te2 te3 te4 vdd 0 mt_strongarm
Xsam inp inn ckm mp mn tm0 tm1 tm2 tm3 tm4 vdd 0 mt_strongarm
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
* every vector is made before the first run, so that the runs after it see it
let cm_early = supply - 0.25
* the lane's main-instant common mode is 1.28 / 1.23 / 1.34 V at tt / ss / ff (lane bench, integrator_common_mode)
let cm_main = 1.25
let current1 = (supply - cm_early)*0.33e-12/200e-12
let current2 = (cm_early - cm_main)*0.33e-12/250e-12
let pass = 0
let cme = 0
let cmm = 0
let cme_v = 0
let cmm_v = 0
let zero_e = 0
let zero_m = 0
let code_e = 0
let code_m = 0
let step = 16
let trial_e = 16
let trial_m = 16
let bit = 0
let level = 0
let job = 0
let lowe = 0
let highe = 0
let lowm = 0
let highm = 0
let mide = 0
let midm = 0
let de_low = 0
let de_high = 0
let dm_low = 0
let dm_high = 0
let th_e = vector(7)
let th_m = vector(7)
let codes_e = vector(7)
let codes_m = vector(7)
let value = 0
let best_e = 0
let best_m = 0
let chosen_e = 0
let chosen_m = 0
let lsb_e = 0
let lsb_m = 0
let up_e = 0
let down_e = 0
let up_m = 0
let down_m = 0
let reach_e = 0
let reach_m = 0
let raw_e = 0
let raw_m = 0
let index = 0
let centre_e = 0
let centre_m = 0
let window = 0
let guess = 0
let phase = 0
let trial = 0
let slot = 0
let side_e = 0
let side_m = 0
let up_e = 0
let up_m = 0
let own = 0
let wrong = 0
let taken = 0*vector(4)
let at_e = 0*vector(4)
let at_m = 0*vector(4)
let other = 0*vector(4)
let found_e = vector(5)
let found_m = vector(5)

* common-mode currents, corrected three times against the levels read at the instants
alter vxe dc = 0
alter vxm dc = 0
while pass < 3
  alter vi1 dc = current1
  alter vi2 dc = current2
  tran 5p 2n
  let cmv = (v(inp) + v(inn))/2
  meas tran cme find cmv at=1.225n
  meas tran cmm find cmv at=1.475n
  let current1 = current1 + (cme - cm_early)*0.33e-12/200e-12
  let current2 = current2 + (cmm - cm_main)*0.33e-12/250e-12 - (cme - cm_early)*0.33e-12/250e-12
  let pass = pass + 1
end
alter vi1 dc = current1
alter vi2 dc = current2
let cme_v = cme
let cmm_v = cmm

* settings that give zero input at each instant, corrected twice
let pass = 0
while pass < 3
  alter vxe dc = zero_e
  alter vxm dc = zero_m - zero_e
  tran 5p 2n
  let dif = v(inp) - v(inn)
  meas tran din_e find dif at=1.225n
  meas tran din_m find dif at=1.475n
  let zero_e = zero_e - din_e*1.6
  let zero_m = zero_m - din_m*1.15
  let pass = pass + 1
end

* Jobs: 0 reads the offsets at code 16; 1 to 5 pick each sampler's code bit by bit from single decisions at
* zero input; 6 and 7 read the offsets at that code and the next one up; 8 and 9 at codes 0 and 31.
* An offset is the input at which the test decision turns; the decision before it was taken near zero input,
* so a reading holds up to one hysteresis (under 1 mV). Both samplers are searched together, as the
* sequencer sees them with CAL: a main reading moves by about 1 mV when the two thresholds lie within a
* millivolt of each other, as the early decision then resolves late.
let job = 0
while job < 10
  if job = 0
    let trial_e = 16
    let trial_m = 16
  end
  if job >= 1 and job <= 5
    let trial_e = code_e + step
    let trial_m = code_m + step
  end
  if job = 6 or job = 7
    let trial_e = code_e + job - 6
    let trial_m = code_m + job - 6
  end
  if job = 8
    let trial_e = 0
    let trial_m = 0
  end
  if job = 9
    let trial_e = 31
    let trial_m = 31
  end
  if trial_e > 31
    let trial_e = 31
  end
  if trial_m > 31
    let trial_m = 31
  end
  let bit = 0
  while bit < 5
    let level = supply*(floor(trial_e/(2^bit)) - 2*floor(trial_e/(2^(bit+1))))
    if bit = 0
      alter vte0 dc = level
    end
    if bit = 1
      alter vte1 dc = level
    end
    if bit = 2
      alter vte2 dc = level
    end
    if bit = 3
      alter vte3 dc = level
    end
    if bit = 4
      alter vte4 dc = level
    end
    let level = supply*(floor(trial_m/(2^bit)) - 2*floor(trial_m/(2^(bit+1))))
    if bit = 0
      alter vtm0 dc = level
    end
    if bit = 1
      alter vtm1 dc = level
    end
    if bit = 2
      alter vtm2 dc = level
    end
    if bit = 3
      alter vtm3 dc = level
    end
    if bit = 4
      alter vtm4 dc = level
    end
    let bit = bit + 1
  end

  if job >= 1 and job <= 5
    * a higher code raises the ones count: keep the trial code while the decision at zero input is 0
    alter vxe dc = zero_e
    alter vxm dc = zero_m - zero_e
    tran 5p 2n
    meas tran ep_v find v(ep) at=1.70n
    meas tran en_v find v(en) at=1.70n
    meas tran mp_v find v(mp) at=1.95n
    meas tran mn_v find v(mn) at=1.95n
    if ep_v < en_v
      let code_e = trial_e
    end
    if mp_v < mn_v
      let code_m = trial_m
    end
    let step = step/2
  else
    * Bisection of both samplers together from [-160, 160] mV to 0.2 mV. A trial whose two inputs both lie
    * outside their samplers' windows is not run: each decision is taken as its window's side gives it. The
    * last trial of each side, which the figure reads, is run at the end if it was taken so; if a decision
    * then differs, the search starts again with every trial run. So the trials, readings and figures are
    * those of the plain bisection, and a window only saves trials.
    let centre_e = 0
    let centre_m = 0
    * windows in volts at the emulator's input: code 16 within the raw offsets' spread, the chosen code and
    * the next within about a trim step of zero
    let window = 0.039
    if job = 6 or job = 7
      let window = 0.0099
    end
    if job = 8 or job = 9
      * from the trials at code 16 and at the chosen code and the next, a code's step
      let centre_e = found_e[0] + (16 - trial_e)*(found_e[1] - found_e[2])
      let centre_m = found_m[0] + (16 - trial_m)*(found_m[1] - found_m[2])
      let window = 0.025
    end
    let guess = 1
    let phase = 0
    let lowe = -0.16
    let highe = 0.16
    let lowm = -0.16
    let highm = 0.16
    let taken[0] = 0
    let taken[1] = 0
    let taken[2] = 0
    let taken[3] = 0
    * an unbracketed search keeps these, so its figure is large
    let de_low = -1
    let de_high = 1
    let dm_low = -1
    let dm_high = 1
    while phase < 5
      let trial = 0
      if phase = 0
        if highe - lowe > 0.0002
          let mide = (lowe + highe)/2
          let midm = (lowm + highm)/2
          * 1 above the window, -1 below, 0 inside
          let side_e = (mide ge (centre_e + window)) - (mide le (centre_e - window))
          let side_m = (midm ge (centre_m + window)) - (midm le (centre_m - window))
          if guess = 1 and side_e ne 0 and side_m ne 0
            * taken[0..3]: high e, low e, high m, low m; each keeps the trial's two inputs and the other's side
            if side_e > 0
              let highe = mide
              let taken[0] = 1
              let at_e[0] = mide
              let at_m[0] = midm
              let other[0] = side_m
            else
              let lowe = mide
              let taken[1] = 1
              let at_e[1] = mide
              let at_m[1] = midm
              let other[1] = side_m
            end
            if side_m > 0
              let highm = midm
              let taken[2] = 1
              let at_e[2] = mide
              let at_m[2] = midm
              let other[2] = side_e
            else
              let lowm = midm
              let taken[3] = 1
              let at_e[3] = mide
              let at_m[3] = midm
              let other[3] = side_e
            end
          else
            let trial = 1
          end
        else
          let phase = 1
        end
      end
      * phases 1 to 4 run the taken last trials, one a phase
      while phase >= 1 and phase <= 4 and trial = 0
        let slot = phase - 1
        if taken[slot] = 1
          let mide = at_e[slot]
          let midm = at_m[slot]
          let trial = 1
        else
          let phase = phase + 1
        end
      end
      if trial = 1
        alter vxe dc = zero_e + mide
        alter vxm dc = zero_m + midm - zero_e - mide
        tran 5p 2n
        let dif = v(inp) - v(inn)
        meas tran din_e find dif at=1.225n
        meas tran din_m find dif at=1.475n
        meas tran ep_v find v(ep) at=1.70n
        meas tran en_v find v(en) at=1.70n
        meas tran mp_v find v(mp) at=1.95n
        meas tran mn_v find v(mn) at=1.95n
        let up_e = 2*(ep_v gt en_v) - 1
        let up_m = 2*(mp_v gt mn_v) - 1
        if phase = 0
          if up_e > 0
            let highe = mide
            let de_high = din_e
            let taken[0] = 0
          else
            let lowe = mide
            let de_low = din_e
            let taken[1] = 0
          end
          if up_m > 0
            let highm = midm
            let dm_high = din_m
            let taken[2] = 0
          else
            let lowm = midm
            let dm_low = din_m
            let taken[3] = 0
          end
        else
          * the decisions the search took for this trial: its own side, and the other sampler's
          let own = 1 - 2*((phase eq 2) or (phase eq 4))
          if phase <= 2
            let wrong = (up_e ne own) or (up_m ne other[slot])
          else
            let wrong = (up_m ne own) or (up_e ne other[slot])
          end
          if wrong = 1
            let guess = 0
            let phase = 0
            let lowe = -0.16
            let highe = 0.16
            let lowm = -0.16
            let highm = 0.16
            let taken[0] = 0
            let taken[1] = 0
            let taken[2] = 0
            let taken[3] = 0
            let de_low = -1
            let de_high = 1
            let dm_low = -1
            let dm_high = 1
          else
            if phase = 1
              let de_high = din_e
            end
            if phase = 2
              let de_low = din_e
            end
            if phase = 3
              let dm_high = din_m
            end
            if phase = 4
              let dm_low = din_m
            end
            let taken[slot] = 0
            let phase = phase + 1
          end
        end
      end
    end
    let index = job
    if job >= 6
      let index = job - 5
    end
    let th_e[index] = 500*(de_low + de_high)
    let th_m[index] = 500*(dm_low + dm_high)
    let codes_e[index] = trial_e
    let codes_m[index] = trial_m
    let found_e[index] = (lowe + highe)/2
    let found_m[index] = (lowm + highm)/2
  end
  let job = job + 1
end

* th[0] code 16, th[1] and th[2] the chosen code and the next, th[3] code 0, th[4] code 31
let raw_e = th_e[0]
let raw_m = th_m[0]
let best_e = abs(th_e[1])
let chosen_e = codes_e[1]
if abs(th_e[2]) < best_e
  let best_e = abs(th_e[2])
  let chosen_e = codes_e[2]
end
let best_m = abs(th_m[1])
let chosen_m = codes_m[1]
if abs(th_m[2]) < best_m
  let best_m = abs(th_m[2])
  let chosen_m = codes_m[2]
end
* a higher code lowers the threshold; the span is the offset the trim can cancel either way from code 16
let lsb_e = (th_e[3] - th_e[4])/31
let lsb_m = (th_m[3] - th_m[4])/31
let up_e = th_e[3] - th_e[0]
let down_e = th_e[0] - th_e[4]
let up_m = th_m[3] - th_m[0]
let down_m = th_m[0] - th_m[4]
let reach_e = up_e
if down_e < up_e
  let reach_e = down_e
end
let reach_m = up_m
if down_m < up_m
  let reach_m = down_m
end
echo "early sampler, common mode $&cme_v V at its instant:"
echo "offset_raw_early_mv = $&raw_e"
echo "trim_code = $&chosen_e"
echo "offset_trimmed_mv = $&best_e"
echo "trim_lsb_mv = $&lsb_e"
echo "trim_span_up_mv = $&up_e"
echo "trim_span_down_mv = $&down_e"
echo "trim_span_mv = $&reach_e"
* the raw-sigma row takes one value a sample: the main sampler's, under offset_raw_mv
echo "main sampler, common mode $&cmm_v V at its instant:"
echo "offset_raw_mv = $&raw_m"
echo "trim_code = $&chosen_m"
echo "offset_trimmed_mv = $&best_m"
echo "trim_lsb_mv = $&lsb_m"
echo "trim_span_up_mv = $&up_m"
echo "trim_span_down_mv = $&down_m"
echo "trim_span_mv = $&reach_m"
.endc
.end
