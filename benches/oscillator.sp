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
* Each code runs from its own operating point, so the code pins are held, and
* the control section below sets them between the runs. pump_en stays high
* until the last run, which drops it for the off current.

vcode0    code0_source   0  dc {vlogic}
vcode1    code1_source   0  dc {vlogic}
vcode2    code2_source   0  dc {vlogic}
vcode3    code3_source   0  dc {vlogic}
vpump_en  pump_en_source 0  pulse({vlogic} {vlogic} 0 0.3n 0.3n 1 2)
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
* In the first run (code 15) above is low, so the clock buffers run, and it
* rises at 75 ns for the gate test. Every later run holds it high, so the
* clock buffers stand still while the ring is timed. over stays low.

vabove    above_source   0  pulse(0 {vdd} 75n 0.5n 0.5n 1 2)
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

* ------------------------------------------------------------------------------
* Ring started from its operating point
* ------------------------------------------------------------------------------
* Every run starts from its own operating point, with the bias settled, and
* the ring held at the operating point in one state of its running cycle:
* four nodes at the rails and ring2 halfway through the fall that ring1
* drives. The first rising edge of osc (which follows ring4) comes 0.7 to
* 0.8 periods in, and the period after it reads within 0.05% of the settled
* one at codes 0, 7 and 15 (design notes, section 3.6).

.ic v(xoscillator.xring.ring1)={vdd}
.ic v(xoscillator.xring.ring2)={vdd/2}
.ic v(xoscillator.xring.ring3)=0
.ic v(xoscillator.xring.ring4)={vdd}
.ic v(xoscillator.xring.ring5)=0

* Each run would print its operating point.
.option noinit

.control
set num_threads=1
save osc clk_a clk_b above vcc vmeas_osc#branch vmeas_clk#branch
+    xoscillator.xring.ring1 xoscillator.xring.ring2 xoscillator.xring.ring3
+    xoscillator.xring.ring4 xoscillator.xring.ring5

* Figures kept from run to run live in the const plot.
let frequency = vector(16)
let vdd_v = @vvcc[dc]
let vlogic_v = @vvlogic[dc]

* ------------------------------------------------------------------------------
* Code 15 with the clock buffers running
* ------------------------------------------------------------------------------
* The ring runs at code 15 from 0 ns and above rises at 75 ns. The period
* timed is the first full one, from the first to the second rising edge of
* osc. The supply currents are averaged over three periods from the second
* rising edge, which end before above rises while f(15) is above 64 MHz, the
* clock edges are the first after that edge, and the gate latency runs from
* above rising to the last clock edge of the run. vsupply is vcc at the
* operating point.

tran 20p 95n 0 0.25n
let vsupply = v(vcc)[0]
let vhalf = vsupply/2
let vlow  = 0.1*vsupply
let vhigh = 0.9*vsupply
echo "vsupply = $&vsupply"
set vhalf_text = "$&vhalf"
set vlow_text = "$&vlow"
set vhigh_text = "$&vhigh"

let t_early = -1
let t_late = -1
meas tran t_early when v(osc)=vhalf rise=1
meas tran t_late when v(osc)=vhalf rise=2
let f_value = -1
let period_value = 1/60e6
if (t_early gt 0) & (t_late gt t_early)
  let f_value = 1/(t_late - t_early)/1e6
  let period_value = t_late - t_early
end
echo "f_code15_mhz = $&f_value"
set f_text = "$&f_value"
set period_text = "$&period_value"

* supply current at code 15
let t_first = -1
let t_last = -1
meas tran t_first when v(osc)=vhalf rise=2
meas tran t_last  when v(osc)=vhalf rise=5
let ivcc = -1
let iclk = -1
if (t_first gt 0) & (t_last gt t_first) & (t_last lt 75n)
  meas tran iosc_run avg vmeas_osc#branch from=$&t_first to=$&t_last
  meas tran iclk_run avg vmeas_clk#branch from=$&t_first to=$&t_last
  let ivcc = iosc_run*1e6
  let iclk = iclk_run*1e6
end
echo "ivcc_ua = $&ivcc"
echo "iclk_ua = $&iclk"

* Gate latency, from above rising to the last edge on either clock before
* the run ends. The search starts 50 ns early so that it always finds an
* edge, and an edge ahead of above counts as no latency.
let t_above = -1
meas tran t_above when v(above)=vhalf rise=1
let t_stop = t_above
let t_edge_a = -1
let t_edge_b = -1
meas tran t_edge_a when v(clk_a)=vhalf cross=last from=25n to=95n
meas tran t_edge_b when v(clk_b)=vhalf cross=last from=25n to=95n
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

* clock edges into 150 fF, the first after the second rising edge of osc
let rise = -1
let fall = -1
let t_begin = -1
let t_end = -1
if t_first gt 0
  meas tran t_begin when v(clk_a)=vlow  rise=1 td=$&t_first
  meas tran t_end   when v(clk_a)=vhigh rise=1 td=$&t_first
  if (t_begin gt 0) & (t_end gt t_begin)
    let rise = (t_end - t_begin)*1e9
  end
  let t_begin = -1
  let t_end = -1
  meas tran t_begin when v(clk_a)=vhigh fall=1 td=$&t_first
  meas tran t_end   when v(clk_a)=vlow  fall=1 td=$&t_first
  if (t_begin gt 0) & (t_end gt t_begin)
    let fall = (t_end - t_begin)*1e9
  end
end
echo "clk_rise_ns = $&rise"
echo "clk_fall_ns = $&fall"

setplot const
let vhalf = $vhalf_text
let vlow = $vlow_text
let vhigh = $vhigh_text
let frequency[15] = $f_text
let period = $period_text
destroy all

* ------------------------------------------------------------------------------
* Frequency at every other code
* ------------------------------------------------------------------------------
* above is held high from here on. Each code runs from its own operating
* point, and its first full period is timed, from the first to the second
* rising edge of osc, the second 1.7 to 1.8 periods in. The window is 1.9
* periods of the code above slowed by 16%, 2.2 periods of that code, and a
* window that holds fewer than two rising edges runs once more, twice as
* long, before the code reads -1. The largest step is 0.25 ns, as
* in the sweep of every code at once that this bench ran before, or a 100th
* of the expected period where that is longer (codes 0 to 7), where the
* period reads within about 0.15% of a run with a 600th.

alter @vabove[pulse] = [ $&vdd_v $&vdd_v 0 0.5n 0.5n 1 2 ]
foreach code 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  setplot const
  let code_value = $code
  let level0 = vlogic_v*(code_value - 2*floor(code_value/2))
  let level1 = vlogic_v*(floor(code_value/2) - 2*floor(code_value/4))
  let level2 = vlogic_v*(floor(code_value/4) - 2*floor(code_value/8))
  let level3 = vlogic_v*floor(code_value/8)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  let guess = 1.16*period
  let window = 1.9*guess
  let tmax = guess/100
  if tmax lt 0.25n
    let tmax = 0.25n
  end
  set found = 0
  foreach attempt 1 2
    if $found eq 0
      tran 20p $&window 0 $&tmax
      let t_early = -1
      let t_late = -1
      meas tran t_early when v(osc)=vhalf rise=1
      meas tran t_late when v(osc)=vhalf rise=2
      if (t_early gt 0) & (t_late gt t_early)
        let f_value = 1/(t_late - t_early)/1e6
        let period_value = t_late - t_early
        set f_text = "$&f_value"
        set period_text = "$&period_value"
        set found = 1
      end
      destroy all
      setplot const
      if $found eq 0
        let window = 2*window
      end
    end
  end
  if $found eq 0
    set f_text = "-1"
  else
    let period = $period_text
  end
  let frequency[$code] = $f_text
  echo "f_code{$code}_mhz = $f_text"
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
* Off current and ring held
* ------------------------------------------------------------------------------
* The last run starts at code 0 with the ring running, pump_en falls at 20 ns,
* and the off current is read 0.5 to 0.6 us after the fall. Nothing moves
* after the fall, so the largest step is 2 ns.

alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter @vpump_en[pulse] = [ $&vlogic_v 0 20n 0.3n 0.3n 1 2 ]
tran 20p 0.62u 0 2n
meas tran iosc_off avg vmeas_osc#branch from=0.52u to=0.62u
meas tran iclk_off avg vmeas_clk#branch from=0.52u to=0.62u
let ioff = (iosc_off + iclk_off)*1e9
echo "ioff_na = $&ioff"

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
.endc

.end
