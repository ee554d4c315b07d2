magpie-tap differential return loss at the pad
* The source stands for the line: 50 ohm a side, the transmitter's 1.2 V common mode
.param vdd=1.8
.include ../build/netlist/mt_term.spice
.include ../build/netlist/mt_ctle.spice

* supplies and bias
Vdd vdd 0 {vdd}
Ibias_ctle vdd ib_ctle 50u

* line port, 1 V differential behind 100 ohm
Vline_p line_p 0 dc 1.2 ac 0.5
Vline_n line_n 0 dc 1.2 ac -0.5
Rline_p line_p padp 50
Rline_n line_n padn 50

* termination and the CTLE it drives, at its most peaking code
Xterm padp padn vcm vdd 0 mt_term
Xctle padp padn ctle_p ctle_n vdd vdd vdd ib_ctle vdd 0 mt_ctle
* GCA input and wire estimate
Cgca_p ctle_p 0 110f
Cgca_n ctle_n 0 110f

.control
set num_threads=1
ac dec 50 50meg 1g
* S11 of the differential mode against 100 ohm is 2 Vd - 1 for a 1 V source
let gamma = 2*(v(padp)-v(padn)) - 1
let return_loss = -db(gamma)
* the whole sweep is the band, end points included
let worst = vecmin(return_loss)
echo "min_db = $&worst"
.endc
.end
