Mikap oscillator bench
* ==============================================================================
* oscillator.sp : code sweep, supply current, clock gate and drivers
* ==============================================================================

.include $ROOT/cells/oscillator.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The oscillator and the clock buffers draw through separate meters.

vvcc      vcc_source     0          {vdd}
rvcc      vcc_source     vcc        1
vmeas_osc vcc            vcc_osc    0
vmeas_clk vcc            vcc_clk    0
vvlogic   vlogic_source  0          {vlogic}
rvlogic   vlogic_source  vlogic     1

* ------------------------------------------------------------------------------
* Code and enable
* ------------------------------------------------------------------------------
* pump_en rises at 0.5 us. Code 0 runs to 1.5 us, then the code counts up
* every 0.6 us to 15 at 9.9 us. At 10.5 us pump_en falls and the code
* returns to 0, and nothing moves after that, so the off current holds no
* switching charge.

vcode0    code0_source   0  pwl(0u 0 1.5u 0 1.5003u {vlogic} 2.1u {vlogic}
+                               2.1003u 0 2.7u 0 2.7003u {vlogic}
+                               3.3u {vlogic} 3.3003u 0 3.9u 0
+                               3.9003u {vlogic} 4.5u {vlogic} 4.5003u 0
+                               5.1u 0 5.1003u {vlogic} 5.7u {vlogic}
+                               5.7003u 0 6.3u 0 6.3003u {vlogic}
+                               6.9u {vlogic} 6.9003u 0 7.5u 0
+                               7.5003u {vlogic} 8.1u {vlogic} 8.1003u 0
+                               8.7u 0 8.7003u {vlogic} 9.3u {vlogic}
+                               9.3003u 0 9.9u 0 9.9003u {vlogic}
+                               10.5u {vlogic} 10.5003u 0)
vcode1    code1_source   0  pwl(0u 0 2.1u 0 2.1003u {vlogic} 3.3u {vlogic}
+                               3.3003u 0 4.5u 0 4.5003u {vlogic}
+                               5.7u {vlogic} 5.7003u 0 6.9u 0
+                               6.9003u {vlogic} 8.1u {vlogic} 8.1003u 0
+                               9.3u 0 9.3003u {vlogic} 10.5u {vlogic}
+                               10.5003u 0)
vcode2    code2_source   0  pwl(0u 0 3.3u 0 3.3003u {vlogic} 5.7u {vlogic}
+                               5.7003u 0 8.1u 0 8.1003u {vlogic}
+                               10.5u {vlogic} 10.5003u 0)
vcode3    code3_source   0  pwl(0u 0 5.7u 0 5.7003u {vlogic} 10.5u {vlogic}
+                               10.5003u 0)
vpump_en  pump_en_source 0  pwl(0 0 0.5u 0 0.5003u {vlogic} 10.5u {vlogic} 10.5003u 0)
rcode0    code0_source   code0_in    50
rcode1    code1_source   code1_in    50
rcode2    code2_source   code2_in    50
rcode3    code3_source   code3_in    50
rpump_en  pump_en_source pump_en_in  50

xdrive0   code0_in   0 0 vlogic vlogic code0    sky130_fd_sc_hd__buf_2
xdrive1   code1_in   0 0 vlogic vlogic code1    sky130_fd_sc_hd__buf_2
xdrive2   code2_in   0 0 vlogic vlogic code2    sky130_fd_sc_hd__buf_2
xdrive3   code3_in   0 0 vlogic vlogic code3    sky130_fd_sc_hd__buf_2
xdriveen  pump_en_in 0 0 vlogic vlogic pump_en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Comparator flags
* ------------------------------------------------------------------------------
* above is high from 10.25 to 10.4 us, at code 15. over stays low.

vabove    above_source   0  pwl(0 0 10.25u 0 10.2505u {vdd} 10.4u {vdd} 10.4005u 0)
rabove    above_source   above  500
vover     over_source    0  0
rover     over_source    over   500

* ------------------------------------------------------------------------------
* Devices under test and loads
* ------------------------------------------------------------------------------
* Each clock drives the pump core's pre-drivers, under 150 fF.

xoscillator code0 code1 code2 code3 pump_en en enb osc vlogic vcc_osc 0 oscillator
xclock      osc above over en clk_a clk_b vcc_clk 0 clock_buffers

cclk_a    clk_a  0  150f
cclk_b    clk_b  0  150f

.control
set num_threads=1
save osc clk_a clk_b above en vcc vmeas_osc#branch vmeas_clk#branch
+    xoscillator.xring.ring1 xoscillator.xring.ring2 xoscillator.xring.ring3
+    xoscillator.xring.ring4 xoscillator.xring.ring5
tran 20p 11.5u 0 0.1n

meas tran vsupply avg v(vcc) from=0.1u to=0.4u
let vhalf = vsupply/2
let vlow  = 0.1*vsupply
let vhigh = 0.9*vsupply

* ------------------------------------------------------------------------------
* Frequency at every code
* ------------------------------------------------------------------------------
* Three periods are timed in each code's window after 0.2 us of settling
* (0.5 us for code 0, which follows start-up). A window that holds fewer
* than four rising edges gives -1.

let frequency = vector(16)
let current = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code_value = $code
  if code_value eq 0
    let window_start = 0.5u
    let window_end = 1.5u
    let settle = 0.5u
  else
    let window_start = 1.5u + 0.6u*(code_value - 1)
    let window_end = window_start + 0.6u
    let settle = 0.2u
  end
  let t_search = window_start + settle
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(osc)=vhalf rise=1 td=$&t_search
  meas tran t_last  when v(osc)=vhalf rise=4 td=$&t_search
  let f_value = -1
  if (t_first gt 0) & (t_last gt t_first) & (t_last lt window_end)
    let f_value = 3/(t_last - t_first)/1e6
  end
  let frequency[code_value] = f_value
  echo "f_code{$code}_mhz = $&f_value"
end

* ------------------------------------------------------------------------------
* Step size and order
* ------------------------------------------------------------------------------

let step_max = 0
let monotonic = 1
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let upper = frequency[$code]
  let lower = frequency[$code - 1]
  if (lower le 0) | (upper le lower)
    let monotonic = 0
  else
    let step_value = 100*(upper/lower - 1)
    if step_value gt step_max
      let step_max = step_value
    end
  end
end
let span = frequency[15]/frequency[0]
echo "step_max_pct = $&step_max"
echo "monotonic = $&monotonic"
echo "span = $&span"

* ------------------------------------------------------------------------------
* Supply current at code 15 and off
* ------------------------------------------------------------------------------
* The running current is averaged over the three periods timed at code 15.
* The off current is read 0.5 us after pump_en falls.

let t_first = -1
let t_last = -1
meas tran t_first when v(osc)=vhalf rise=1 td=10.1u
meas tran t_last  when v(osc)=vhalf rise=4 td=10.1u
let ivcc = -1
let iclk = -1
if (t_first gt 0) & (t_last gt t_first) & (t_last lt 10.25u)
  meas tran iosc_run avg vmeas_osc#branch from=$&t_first to=$&t_last
  meas tran iclk_run avg vmeas_clk#branch from=$&t_first to=$&t_last
  let ivcc = iosc_run*1e6
  let iclk = iclk_run*1e6
end
meas tran iosc_off avg vmeas_osc#branch from=11.0u to=11.5u
meas tran iclk_off avg vmeas_clk#branch from=11.0u to=11.5u
let ioff = (iosc_off + iclk_off)*1e9
echo "ivcc_ua = $&ivcc"
echo "iclk_ua = $&iclk"
echo "ioff_na = $&ioff"

* ------------------------------------------------------------------------------
* Ring held while off
* ------------------------------------------------------------------------------

let last = length(time) - 1
let held = 1
foreach node ring1 ring3 ring5
  if v(xoscillator.xring.$node)[last] lt vhigh
    let held = 0
  end
end
foreach node ring2 ring4
  if v(xoscillator.xring.$node)[last] gt vlow
    let held = 0
  end
end
echo "ring_held = $&held"

* ------------------------------------------------------------------------------
* Gate latency
* ------------------------------------------------------------------------------
* From above rising to the last edge on either clock before above falls.
* The search starts 50 ns early so that it always finds an edge, and an
* edge ahead of above counts as no latency.

let t_above = -1
meas tran t_above when v(above)=vhalf rise=1 td=10.2u
let t_stop = t_above
let t_edge_a = -1
let t_edge_b = -1
meas tran t_edge_a when v(clk_a)=vhalf cross=last from=10.2u to=10.4u
meas tran t_edge_b when v(clk_b)=vhalf cross=last from=10.2u to=10.4u
if t_edge_a gt t_stop
  let t_stop = t_edge_a
end
if t_edge_b gt t_stop
  let t_stop = t_edge_b
end
let t_gate = -1
if t_above gt 0
  let t_gate = (t_stop - t_above)*1e9
end
echo "t_gate_ns = $&t_gate"

* ------------------------------------------------------------------------------
* Clock edges into 150 fF
* ------------------------------------------------------------------------------

let rise = -1
let fall = -1
let t_begin = -1
let t_end = -1
meas tran t_begin when v(clk_a)=vlow  rise=1 td=10.1u
meas tran t_end   when v(clk_a)=vhigh rise=1 td=10.1u
if (t_begin gt 0) & (t_end gt t_begin)
  let rise = (t_end - t_begin)*1e9
end
let t_begin = -1
let t_end = -1
meas tran t_begin when v(clk_a)=vhigh fall=1 td=10.1u
meas tran t_end   when v(clk_a)=vlow  fall=1 td=10.1u
if (t_begin gt 0) & (t_end gt t_begin)
  let fall = (t_end - t_begin)*1e9
end
echo "clk_rise_ns = $&rise"
echo "clk_fall_ns = $&fall"
.endc

.end
