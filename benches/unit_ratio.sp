unit inverter: fanout-of-4 delays over the PMOS share of one 2.92 um finger pair
.lib cornerMOShv.lib mos_tt
.temp 25
.param vdd=3.3 share=0.75 wn={2.92u*(1-share)} wp={2.92u*share}

.subckt unit a y vdd vss
xp y a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1
.ends

vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 0.1n 0.1n 4.9n 10n)
xshape in a vdd 0 unit
xdut a y vdd 0 unit
xload1 y z1 vdd 0 unit
xload2 y z2 vdd 0 unit
xload3 y z3 vdd 0 unit
xload4 y z4 vdd 0 unit

.control
set num_threads=1
foreach share 0.60 0.65 0.70 0.75 0.80
  alterparam share = $share
  reset
  tran 1p 12n
  meas tran tphl trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
  meas tran tplh trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1
  let fall_ps = tphl * 1e12
  let rise_ps = tplh * 1e12
  echo "share $share fall_ps $&fall_ps rise_ps $&rise_ps"
end
.endc
.end
