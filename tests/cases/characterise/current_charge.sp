pin capacitance of tehvrow_inv_x1 from the time a constant current takes to swing A
.include header.spice
.include netlist.spice

vvdd vdd 0 @VDD@
vvss vss 0 0
xdut a y vdd vss tehvrow_inv_x1
cload y 0 25f

* A starts at the rail that rbias holds, and 1e15 ohm takes under 0.01 % of the charge
rbias a start 1e15
vstart start 0 0
iin 0 a pwl(0 0 100p 0 110p @CURRENT@)

.control
set num_threads=1
tran 1p 3n 0 1p
meas tran swing when v(a)=@VDD@ rise=1
echo "value 0 rise $&swing"
alter vstart dc = @VDD@
alter @iin[pwl] = [ 0 0 100p 0 110p -@CURRENT@ ]
tran 1p 3n 0 1p
meas tran swing when v(a)=0 fall=1
echo "value 0 fall $&swing"
.endc
.end
