rise and fall delay of tehvrow_inv_x1 at ff, 3.6 V and -40 C, with the corner's model section, supply and temperature given literally
.lib @MODELS@/cornerMOShv.lib mos_ff
.temp -40
.param supply=3.6
.include netlist.spice

vvdd vdd 0 {supply}
vvss vss 0 0
* slew 150 ps from 20 % to 80 %, so a ramp of 250 ps, after 200 ps of lead
vin a 0 pwl(0 0 200p 0 450p {supply} 2200p {supply} 2450p 0)
xdut a y vdd vss tehvrow_inv_x1
cload y 0 25f

.meas tran fall trig v(a) val='supply/2' rise=1 targ v(y) val='supply/2' fall=1
.meas tran rise trig v(a) val='supply/2' fall=1 targ v(y) val='supply/2' rise=1

.control
set num_threads=1
tran 1p 4n 0 1p
.endc
.end
