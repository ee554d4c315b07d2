magpie-tap CTLE peaking at code 7
.param vdd=1.8
.include ../build/netlist/mt_ctle.spice
.include ../build/netlist/mt_gca.spice

* supplies and bias
Vdd vdd 0 {vdd}
Ibias_ctle vdd ib_ctle 50u
Ibias_gca vdd ib_gca 50u

* input at the transmitter's common mode
Vin_p in_p 0 dc 1.2 ac 0.5
Vin_n in_n 0 dc 1.2 ac -0.5

* CTLE at code 7, GCA at code 16 as its load
Xctle in_p in_n ctle_p ctle_n vdd vdd vdd ib_ctle vdd 0 mt_ctle
* wire estimate
Cw_ctle_p ctle_p 0 10f
Cw_ctle_n ctle_n 0 10f
Xgca ctle_p ctle_n gca_p gca_n 0 0 0 0 vdd 0 ib_gca vdd 0 mt_gca

* both summers' inputs and their wire estimate on each GCA output
Csummers_p gca_p 0 60f
Csummers_n gca_n 0 60f
Cw_gca_p gca_p 0 20f
Cw_gca_n gca_n 0 20f

.control
set num_threads=1
ac dec 20 1meg 5g
let gain_db = db(v(ctle_p)-v(ctle_n))
meas ac gain_low find gain_db at=10meg
meas ac gain_1g find gain_db at=1g
let peaking = gain_1g - gain_low
echo "peaking_db = $&peaking"
.endc
.end
