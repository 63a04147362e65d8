Mikap level_up bench
* ==============================================================================
* level_up.sp : level shifter delay, static current and off state
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* vlogic falls to 0 V at 600 ns, with the input still high, to check that the
* shifter settles to its off state from the worst side.

vvcc_src  vcc_src  0  {vdd}
rvcc      vcc_src  vcc  1
vvcc_meas vcc      vcc_dut  0

vlog_src  vlog_src 0  pwl(0 {vlogic} 600n {vlogic} 650n 0)
rlog      vlog_src vlogic  1
vlog_meas vlogic   vlogic_dut  0

* ------------------------------------------------------------------------------
* Input driver
* ------------------------------------------------------------------------------

vstim  stim  0  pwl(0 0 100n 0 100.2n {vlogic} 300n {vlogic} 300.2n 0
+                   450n 0 450.2n {vlogic} 600n {vlogic} 650n 0)
xdrive stim 0 0 vlogic vlogic in sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut  in out outb vlogic_dut vcc_dut 0 level_up

* ------------------------------------------------------------------------------
* Next stage
* ------------------------------------------------------------------------------
* The heaviest load is code0 of osc_bias, whose leaf level of the tap
* selector puts eight NMOS and eight PMOS gates of 2 um on each output. One
* device of 16 um stands for each group.

xload_n  0    out   0    0    sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5
+        ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_p  vcc  out   vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5
+        ad=4.64 as=4.64 pd=32.58 ps=32.58
xloadb_n 0    outb  0    0    sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5
+        ad=4.64 as=4.64 pd=32.58 ps=32.58
xloadb_p vcc  outb  vcc  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5
+        ad=4.64 as=4.64 pd=32.58 ps=32.58
cwire_out  out   0  10f
cwire_outb outb  0  10f

* ------------------------------------------------------------------------------
* Input threshold
* ------------------------------------------------------------------------------
* A second shifter on the supplies ahead of the meters, its input swept in DC
* after the transient

vsweep     sweep 0  0
xthreshold sweep th_out th_outb vlogic vcc 0 level_up
cwire_th   th_out 0 10f

.control
set num_threads=1
save v(in) v(out) v(outb) v(vcc_src) v(vlog_src) i(vvcc_meas) i(vlog_meas) v(th_out) v(th_outb)
tran 50p 1000n

* ------------------------------------------------------------------------------
* Delays
* ------------------------------------------------------------------------------

let vhigh = v(vcc_src)[0]
let vlow  = v(vlog_src)[0]
let hvhigh = vhigh/2
let hvlow  = vlow/2
let t_in_rise  = -1
let t_out_rise = -1
let t_in_fall  = -1
let t_out_fall = -1
meas tran t_in_rise  when v(in)=$&hvlow  rise=1
meas tran t_out_rise when v(out)=$&hvhigh rise=1
meas tran t_in_fall  when v(in)=$&hvlow  fall=1
meas tran t_out_fall when v(out)=$&hvhigh fall=1
let delay_up   = -1
let delay_down = -1
if (t_in_rise gt 0) & (t_out_rise gt t_in_rise) & (t_out_rise lt 300n)
  let delay_up = (t_out_rise - t_in_rise)*1e9
end
if (t_in_fall gt 0) & (t_out_fall gt t_in_fall) & (t_out_fall lt 450n)
  let delay_down = (t_out_fall - t_in_fall)*1e9
end

* ------------------------------------------------------------------------------
* Static current
* ------------------------------------------------------------------------------

let isum = i(vvcc_meas) + i(vlog_meas)
meas tran i_high avg isum from=200n to=290n
meas tran i_low  avg isum from=380n to=440n
meas tran i_off  avg isum from=850n to=1000n
let i_static = max(abs(i_high), abs(i_low))*1e9
let i_static_off = abs(i_off)*1e9

* ------------------------------------------------------------------------------
* Off state
* ------------------------------------------------------------------------------

meas tran v_out_off  find v(out)  at=990n
meas tran v_outb_off find v(outb) at=990n
let vlimit_low  = 0.1*vhigh
let vlimit_high = 0.9*vhigh
let off_ok = 0
if (v_out_off lt vlimit_low) & (v_outb_off gt vlimit_high)
  let off_ok = 1
end

echo "delay_up_ns = $&delay_up"
echo "delay_down_ns = $&delay_down"
echo "static_current_na = $&i_static"
echo "off_current_na = $&i_static_off"
echo "off_state_ok = $&off_ok"

* input level at which the output crosses half of vcc, both ways; the
* transient's vectors stay in its own plot, so the levels go over as variables
set th_half = $&hvhigh
set sweep_top = $&vlow
dc vsweep 0 $sweep_top 1m
meas dc input_rise_v when v(th_out)=$th_half rise=1
meas dc input_fall_v when v(th_outb)=$th_half fall=1
echo "input_threshold_v = $&input_rise_v"
echo "input_threshold_b_v = $&input_fall_v"
.endc
.end
