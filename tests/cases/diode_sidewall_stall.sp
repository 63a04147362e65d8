Mikap reduced case: ngspice stall on the pump diode sidewall charge
* ==============================================================================
* diode_sidewall_stall.sp : two-stage pump that stalls ngspice 45
* ==============================================================================
* Written by the project as the reduced case of the stall in the Mikap design
* notes, section 2.3. Run it with ngspice -b from the project root; it reads
* the kit through $PDK_ROOT.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param vsupply = 3.3
.param perim   = 20
.param cside   = 0

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vin_source   vin_source   0  pwl(0 0 100n 0 100.3n {vsupply})
rin          vin_source   vin  10

vclk_a       clk_a_source 0  pulse(0 {vsupply} 0  0.3n 0.3n 6.7n 14n)
rclk_a       clk_a_source clk_a  50
vclk_b       clk_b_source 0  pulse(0 {vsupply} 7n 0.3n 0.3n 6.7n 14n)
rclk_b       clk_b_source clk_b  50

* ------------------------------------------------------------------------------
* Pump
* ------------------------------------------------------------------------------

xd0   vin  n1   sky130_fd_pr__diode_pw2nd_11v0 area=25 perim={perim} rs_int=981
xd1   n1   n2   sky130_fd_pr__diode_pw2nd_11v0 area=25 perim={perim} rs_int=981
xd2   n2   out  sky130_fd_pr__diode_pw2nd_11v0 area=25 perim={perim} rs_int=981

* sidewall as a linear capacitor, 0 while the card carries it
cside0  vin  n1   {cside}
cside1  n1   n2   {cside}
cside2  n2   out  {cside}

c1    n1   clk_a  2p
c2    n2   clk_b  2p

cout  out  0  50p
iout  out  0  100u

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* A stalled run keeps the time points up to its stop, so the last time point
* is the figure. The clean run must reach 300 ns.

.control
set num_threads=1

tran 0.05n 300n
let end_perim20 = time[length(time) - 1]
echo "end_perim20_ns = $&end_perim20"
destroy all

alterparam perim = 0
alterparam cside = 1.7f
reset
tran 0.05n 300n
let end_linear = time[length(time) - 1]
meas tran out_linear_v avg v(out) from=280n to=300n
echo "end_linear_ns = $&end_linear"
echo "out_linear_v = $&out_linear_v"
.endc

.end
