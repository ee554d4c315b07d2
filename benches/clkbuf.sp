mt_clkbuf: delay, edges and power into one phase's load
.include ../build/netlist/mt_clkbuf.spice

* supplies, one for the measured buffer
Vdd vdd 0 {vdd}
Vddaux vddaux 0 {vdd}

* 1 GHz clock through 50 ohm, 50 ps edges
Vclk source 0 PULSE(0 {vdd} 100p 50p 50p 450p 1n)
Rsource source in 50
Rsourceaux source inaux 50

* one phase's load: 400 fF of gates and 100 fF of wire
Xbuffer in out vdd 0 mt_clkbuf
Cload out 0 500f

* the same cell 50 fF lighter, for skew against load
Xlighter inaux outaux vddaux 0 mt_clkbuf
Cloadaux outaux 0 450f

.control
tran 0.5p 8n
let half = v(vdd)[0]/2
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
meas tran delay_rise trig v(in) val=$&half rise=5 targ v(out) val=$&half rise=5
meas tran delay_fall trig v(in) val=$&half fall=5 targ v(out) val=$&half fall=5
meas tran delay_rise_aux trig v(inaux) val=$&half rise=5 targ v(outaux) val=$&half rise=5
meas tran delay_fall_aux trig v(inaux) val=$&half fall=5 targ v(outaux) val=$&half fall=5
meas tran rise trig v(out) val=$&low rise=5 targ v(out) val=$&high rise=5
meas tran fall trig v(out) val=$&high fall=5 targ v(out) val=$&low fall=5
meas tran supply avg i(vdd) from=3n to=8n
let delay_ps = 1e12*(delay_rise+delay_fall)/2
let delay_rise_ps = 1e12*delay_rise
let delay_fall_ps = 1e12*delay_fall
let duty_skew_ps = 1e12*abs(delay_rise-delay_fall)
let load_skew_ps = 1e12*max(abs(delay_rise-delay_rise_aux), abs(delay_fall-delay_fall_aux))
let rise_ps = 1e12*rise
let fall_ps = 1e12*fall
let power_mw = -1e3*supply*2*half
print delay_ps delay_rise_ps delay_fall_ps duty_skew_ps load_skew_ps rise_ps fall_ps power_mw
.endc
.end
