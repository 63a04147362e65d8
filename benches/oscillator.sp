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
* pump_en rises at 0.05 us with code 15, and the code then counts down to 0.
* The sweep runs downwards because the ring starts within 0.1 us at code 15
* but needs about 0.4 us at code 0, and its period at code 15 still settles
* for 0.4 us after that, so code 15 gets 0.5 us. Each later window gives
* 100 ns of settling and 2.2 periods at slow_cold with 15% to spare. At
* 3.45 us pump_en falls, and nothing moves after that, so the off current
* holds no switching charge.
*
*   code    15    14    13    12    11    10    9     8
*   start   0.05  0.55  0.69  0.83  0.98  1.13  1.29  1.45 us
*   code    7     6     5     4     3     2     1     0
*   start   1.62  1.80  1.99  2.19  2.41  2.64  2.89  3.16 us

vcode0    code0_source   0  pwl(0 {vlogic} 0.55u {vlogic} 0.5503u 0 0.69u 0
+                               0.6903u {vlogic} 0.83u {vlogic} 0.8303u 0
+                               0.98u 0 0.9803u {vlogic} 1.13u {vlogic}
+                               1.1303u 0 1.29u 0 1.2903u {vlogic}
+                               1.45u {vlogic} 1.4503u 0 1.62u 0
+                               1.6203u {vlogic} 1.8u {vlogic} 1.8003u 0
+                               1.99u 0 1.9903u {vlogic} 2.19u {vlogic}
+                               2.1903u 0 2.41u 0 2.4103u {vlogic}
+                               2.64u {vlogic} 2.6403u 0 2.89u 0
+                               2.8903u {vlogic} 3.16u {vlogic} 3.1603u 0)
vcode1    code1_source   0  pwl(0 {vlogic} 0.69u {vlogic} 0.6903u 0 0.98u 0
+                               0.9803u {vlogic} 1.29u {vlogic} 1.2903u 0
+                               1.62u 0 1.6203u {vlogic} 1.99u {vlogic}
+                               1.9903u 0 2.41u 0 2.4103u {vlogic}
+                               2.89u {vlogic} 2.8903u 0)
vcode2    code2_source   0  pwl(0 {vlogic} 0.98u {vlogic} 0.9803u 0 1.62u 0
+                               1.6203u {vlogic} 2.41u {vlogic} 2.4103u 0)
vcode3    code3_source   0  pwl(0 {vlogic} 1.62u {vlogic} 1.6203u 0)
vpump_en  pump_en_source 0  pwl(0 0 0.05u 0 0.0503u {vlogic} 3.45u {vlogic} 3.4503u 0)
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
* above is high from 0.35 to 0.5 us, at code 15, for the gate test. It is
* high again from 0.55 us on, so the clock buffers stand still while the
* sweep times the ring, which keeps the 30-sample runs short. over stays low.

vabove    above_source   0  pwl(0 0 0.35u 0 0.3505u {vdd} 0.5u {vdd} 0.5005u 0
+                               0.55u 0 0.5505u {vdd})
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
save osc clk_a clk_b above vcc vmeas_osc#branch vmeas_clk#branch
+    xoscillator.xring.ring1 xoscillator.xring.ring2 xoscillator.xring.ring3
+    xoscillator.xring.ring4 xoscillator.xring.ring5
tran 20p 4.05u 0 0.25n

meas tran vsupply avg v(vcc) from=0.01u to=0.04u
let vhalf = vsupply/2
let vlow  = 0.1*vsupply
let vhigh = 0.9*vsupply

* ------------------------------------------------------------------------------
* Frequency at every code
* ------------------------------------------------------------------------------
* The last full period that ends inside each code's window is timed, so the
* bias has settled as far as the window allows. The search for its first edge
* ends 3 ns before its last, because a search that ends just after an edge
* still finds that edge. The clock gate does not stop the ring, so the above
* pulse may fall inside the code-15 window. A window with fewer than two
* rising edges gives -1.

compose window_starts values 3.16u 2.89u 2.64u 2.41u 2.19u 1.99u 1.80u 1.62u 1.45u 1.29u 1.13u 0.98u 0.83u 0.69u 0.55u 0.05u
compose window_ends   values 3.45u 3.16u 2.89u 2.64u 2.41u 2.19u 1.99u 1.80u 1.62u 1.45u 1.29u 1.13u 0.98u 0.83u 0.69u 0.55u
let frequency = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code_value = $code
  let window_start = window_starts[code_value]
  let window_end = window_ends[code_value]
  let t_late = -1
  let t_early = -1
  meas tran t_late when v(osc)=vhalf rise=last from=$&window_start to=$&window_end
  let t_before = t_late - 3n
  meas tran t_early when v(osc)=vhalf rise=last from=$&window_start to=$&t_before
  let f_value = -1
  if (t_early gt window_start) & (t_late gt t_early)
    let f_value = 1/(t_late - t_early)/1e6
  end
  let frequency[code_value] = f_value
  echo "f_code{$code}_mhz = $&f_value"
end

* ------------------------------------------------------------------------------
* Step size and order
* ------------------------------------------------------------------------------
* monotonic is 1 only if every code runs faster than the one below it.

let step_max = -1
let step_min = 1e6
let monotonic = 1
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let upper = frequency[$code]
  let lower = frequency[$code - 1]
  if (lower le 0) | (upper le 0)
    let monotonic = 0
  else
    let step_value = 100*(upper/lower - 1)
    if step_value le 0
      let monotonic = 0
    end
    if step_value gt step_max
      let step_max = step_value
    end
    if step_value lt step_min
      let step_min = step_value
    end
  end
end
let span = frequency[15]/frequency[0]
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "monotonic = $&monotonic"
echo "span = $&span"

* ------------------------------------------------------------------------------
* Supply current at code 15 and off
* ------------------------------------------------------------------------------
* The running current is averaged over three periods at code 15 after 0.3 us.
* The off current is read from 0.5 us after pump_en falls.

let t_first = -1
let t_last = -1
meas tran t_first when v(osc)=vhalf rise=1 td=0.3u
meas tran t_last  when v(osc)=vhalf rise=4 td=0.3u
let ivcc = -1
let iclk = -1
if (t_first gt 0) & (t_last gt t_first) & (t_last lt 0.35u)
  meas tran iosc_run avg vmeas_osc#branch from=$&t_first to=$&t_last
  meas tran iclk_run avg vmeas_clk#branch from=$&t_first to=$&t_last
  let ivcc = iosc_run*1e6
  let iclk = iclk_run*1e6
end
meas tran iosc_off avg vmeas_osc#branch from=3.95u to=4.05u
meas tran iclk_off avg vmeas_clk#branch from=3.95u to=4.05u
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
meas tran t_above when v(above)=vhalf rise=1 td=0.3u
let t_stop = t_above
let t_edge_a = -1
let t_edge_b = -1
meas tran t_edge_a when v(clk_a)=vhalf cross=last from=0.3u to=0.5u
meas tran t_edge_b when v(clk_b)=vhalf cross=last from=0.3u to=0.5u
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
meas tran t_begin when v(clk_a)=vlow  rise=1 td=0.2u
meas tran t_end   when v(clk_a)=vhigh rise=1 td=0.2u
if (t_begin gt 0) & (t_end gt t_begin)
  let rise = (t_end - t_begin)*1e9
end
let t_begin = -1
let t_end = -1
meas tran t_begin when v(clk_a)=vhigh fall=1 td=0.2u
meas tran t_end   when v(clk_a)=vlow  fall=1 td=0.2u
if (t_begin gt 0) & (t_end gt t_begin)
  let fall = (t_end - t_begin)*1e9
end
echo "clk_rise_ns = $&rise"
echo "clk_fall_ns = $&fall"
.endc

.end
