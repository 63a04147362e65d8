* ==============================================================================
* whole_circuit.inc : macro, logic, pin drivers and fuse load of a bench
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvcc    vcc_source    0 {vdd}
rvcc    vcc_source    vcc 0.5
vvlogic vlogic_source 0 {vlogic}
rvlogic vlogic_source vlogic 2
vmeter_vlogic vlogic vlogic_mikap 0
vvref   vref_source   0 {vref}
rvref   vref_source   vref {vref_ohm}

* ------------------------------------------------------------------------------
* Bench clock, reset and enable
* ------------------------------------------------------------------------------

vclk     clk_source    0 pulse(0 {vlogic} 20n 1n 1n 49n 100n)
rclk     clk_source    clk 50
venable  enable_source 0 pwl(0 0 1u 0 1.001u {vlogic})
renable  enable_source enable 50
vreset   reset_source  0 pwl(0 0 300n 0 301n {vlogic})
rreset   reset_source  rst_n 50

* ------------------------------------------------------------------------------
* Calibration logic
* ------------------------------------------------------------------------------

* ngspice cuts trtol from 7 to 1 for a circuit with XSPICE devices, which
* doubles the steps of the whole analog circuit. The bridges below carry
* real edges into the analog side, so the analog default is kept.
.option xtrtol=7

* KLU factors the macro's 3,600 equations faster than Sparse 1.3, on the
* same time points
.option klu

* One threshold, so no input passes through an unknown state, which Verilog
* would take as a second posedge.
ainputs [clk rst_n enable reached_logic verify zap]
+       [d_clk d_rst_n d_enable d_reached d_verify d_zap] to_digital
.model to_digital adc_bridge in_low={0.5*vlogic} in_high={0.5*vlogic}

* Plateau of 20 cycles (width 10100)
awidth4 d_width4 width_high
awidth3 d_width3 width_low
awidth2 d_width2 width_high
awidth1 d_width1 width_low
awidth0 d_width0 width_low
.model width_high d_pullup
.model width_low  d_pulldown

acal [d_clk d_rst_n d_enable d_reached d_verify d_zap d_width4 d_width3 d_width2 d_width1 d_width0]
+    [d_code3 d_code2 d_code1 d_code0 d_level1 d_level0 d_trial d_pump_en d_replica_en d_clear
+     d_fire d_ready d_error]
+    null calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mikap_cal_cosim.vvp"]

aoutputs [d_code3 d_code2 d_code1 d_code0 d_level1 d_level0 d_trial d_pump_en d_replica_en d_clear
+         d_fire d_ready d_error]
+        [l_code3 l_code2 l_code1 l_code0 l_level1 l_level0 l_trial l_pump_en l_replica_en l_clear
+         fire ready cal_error]
+        to_analog
.model to_analog dac_bridge out_low=0 out_high={vlogic} t_rise=0.3n t_fall=0.3n

* ------------------------------------------------------------------------------
* Pin drivers and the reached load
* ------------------------------------------------------------------------------

xdrive0  l_code0      0 0 vlogic vlogic code0         sky130_fd_sc_hd__buf_2
xdrive1  l_code1      0 0 vlogic vlogic code1         sky130_fd_sc_hd__buf_2
xdrive2  l_code2      0 0 vlogic vlogic code2         sky130_fd_sc_hd__buf_2
xdrive3  l_code3      0 0 vlogic vlogic code3         sky130_fd_sc_hd__buf_2
xdriveen l_pump_en    0 0 vlogic vlogic pump_en       sky130_fd_sc_hd__buf_2
xdriverp l_replica_en 0 0 vlogic vlogic replica_en    sky130_fd_sc_hd__buf_2
xdrivecl l_clear      0 0 vlogic vlogic reached_clear sky130_fd_sc_hd__buf_2
xreached reached      0 0 vlogic vlogic reached_logic sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Macro and fuse load
* ------------------------------------------------------------------------------

xmikap code0 code1 code2 code3 level0 level1 trial pump_en replica_en
+      reached_clear reached vref vpgm vlogic_mikap vcc 0 mikap

cvpgm vpgm 0 50p

* The trim platform draws the fuse's 100 uA while ready is high at level 00
* and while fire is high, and 20 uA while ready is high in verify (level
* 01). The sink fades below 0.3 V so that it cannot pull vpgm under ground.
.func logic_high(x) {1 / (1 + exp(-(x - 0.5*vlogic) / 0.02))}
bfuse vpgm 0 i = (100u * logic_high(v(ready)) * (1 - logic_high(v(level0))) * (1 - logic_high(v(level1)))
+               + 20u * logic_high(v(ready)) * logic_high(v(level0)) * (1 - logic_high(v(level1)))
+               + 100u * logic_high(v(fire)))
+                * (1 - exp(-max(v(vpgm), 0) / 0.1))

* The mode requests idle low. The regulation bench drives them through
* sources of its own.
rverify_idle verify 0 1meg
rzap_idle    zap    0 1meg

* ------------------------------------------------------------------------------
* Divider tap pins
* ------------------------------------------------------------------------------

* The drivers come after the macro, so that its matched blocks keep their
* mismatch draws.
xdrivel0 l_level0 0 0 vlogic vlogic level0 sky130_fd_sc_hd__buf_2
xdrivel1 l_level1 0 0 vlogic vlogic level1 sky130_fd_sc_hd__buf_2
xdrivetr l_trial  0 0 vlogic vlogic trial  sky130_fd_sc_hd__buf_2
