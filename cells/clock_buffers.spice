* ==============================================================================
* clock_buffers.spice : phase toggle, clock gate and drivers
* ==============================================================================

.subckt clock_buffers osc above over en clk_a clk_b vcc gnd

* ------------------------------------------------------------------------------
* Run request
* ------------------------------------------------------------------------------
* go is high while en is high and neither above nor over is.

xmenable_inv_n   enable_n      en            gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmenable_inv_p   enable_n      en            vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmgo_na          go            above         gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmgo_nb          go            over          gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmgo_nc          go            enable_n      gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
* three in series
xmgo_pa          go_stack1     above         vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4.2  l=0.5
+                 ad=1.218  as=1.218  pd=8.98  ps=8.98
xmgo_pb          go_stack2     over          go_stack1     vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4.2  l=0.5
+                 ad=1.218  as=1.218  pd=8.98  ps=8.98
xmgo_pc          go            enable_n      go_stack2     vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4.2  l=0.5
+                 ad=1.218  as=1.218  pd=8.98  ps=8.98
xmgo_inv_n       go_n          go            gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmgo_inv_p       go_n          go            vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38

* ------------------------------------------------------------------------------
* Edge pulse
* ------------------------------------------------------------------------------
* pulse is high for about four slow inverters after every edge of osc, so the
* toggle below moves on both edges, once per half-cycle of the ring.

xmdelay1_n       delay1        osc           gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=1
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmdelay1_p       delay1        osc           vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=1
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmdelay2_n       delay2        delay1        gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=1
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmdelay2_p       delay2        delay1        vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=1
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmdelay3_n       delay3        delay2        gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=1
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmdelay3_p       delay3        delay2        vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=1
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmdelay4_n       delay4        delay3        gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=1
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmdelay4_p       delay4        delay3        vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=1
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38

* osc_n and delay3 are the complements of osc and delay4
xmosc_inv_n      osc_n         osc           gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmosc_inv_p      osc_n         osc           vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38

* XOR of osc and delay4: osc_n while delay4 is high, osc while it is low
xmxor_a_n        edge          delay4        osc_n         gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmxor_a_p        edge          delay3        osc_n         vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmxor_b_n        edge          delay3        osc           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmxor_b_p        edge          delay4        osc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmpulse_n_n      pulse_n       edge          gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmpulse_n_p      pulse_n       edge          vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmpulse_n        pulse         pulse_n       gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmpulse_p        pulse         pulse_n       vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38

* ------------------------------------------------------------------------------
* Phase toggle
* ------------------------------------------------------------------------------
* A master-slave flip-flop on pulse holds the phase (phase high drives clk_a).
* While go is high it loads the inverse of the phase at every pulse, and
* while go is low it reloads the phase, so a stopped pump keeps its last
* phase and restarts on the other one at the next edge of osc. That phase
* feeds the output from the last stage that the held phase has just filled.

* next state
xmnext_tog_n     next          go            phase_n       gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmnext_tog_p     next          go_n          phase_n       vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmnext_hold_n    next          go_n          phase         gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmnext_hold_p    next          go            phase         vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38

* master, open while pulse is low
xmmaster_in_n    next          pulse_n       master        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmmaster_in_p    next          pulse         master        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmmaster_inv_n   master_n      master        gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmmaster_inv_p   master_n      master        vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmmaster_keep_n  master_keep   master_n      gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
+                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmmaster_keep_p  master_keep   master_n      vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
+                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmmaster_hold_n  master_keep   pulse         master        gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmmaster_hold_p  master_keep   pulse_n       master        vcc  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* slave, open while pulse is high
xmslave_in_n     master_n      pulse         phase_n       gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmslave_in_p     master_n      pulse_n       phase_n       vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmslave_inv_n    phase         phase_n       gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmslave_inv_p    phase         phase_n       vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmslave_keep_n   slave_keep    phase         gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
+                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmslave_keep_p   slave_keep    phase         vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
+                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmslave_hold_n   slave_keep    pulse_n       phase_n       gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmslave_hold_p   slave_keep    pulse         phase_n       vcc  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Phase splitter
* ------------------------------------------------------------------------------
* split_a is phase through an always-on transmission gate and split_b its
* complement through one inverter, so the two arrive together.

xmsplit_a_n      phase         vcc           split_a       gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmsplit_a_p      phase         gnd           split_a       vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmsplit_b_n      split_b       phase         gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmsplit_b_p      split_b       phase         vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38

* ------------------------------------------------------------------------------
* Gates and drivers
* ------------------------------------------------------------------------------
* The NAND sees en directly, so a disabled block holds both phases low
* whatever the toggle holds. Each driver is three times the one ahead of it.

* clk_a
xmgate_a_na      gated_a       split_a       gate_a_stack  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmgate_a_nb      gate_a_stack  en            gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmgate_a_pa      gated_a       split_a       vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmgate_a_pb      gated_a       en            vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmdrive_a1_n     drive_a1      gated_a       gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmdrive_a1_p     drive_a1      gated_a       vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmdrive_a2_n     drive_a2      drive_a1      gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+                 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmdrive_a2_p     drive_a2      drive_a1      vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5
+                 ad=1.16   as=1.16   pd=8.58  ps=8.58
xmdrive_a3_n     clk_a         drive_a2      gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=6    l=0.5
+                 ad=1.74   as=1.74   pd=12.58 ps=12.58
xmdrive_a3_p     clk_a         drive_a2      vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=12   l=0.5
+                 ad=3.48   as=3.48   pd=24.58 ps=24.58

* clk_b
xmgate_b_na      gated_b       split_b       gate_b_stack  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmgate_b_nb      gate_b_stack  en            gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmgate_b_pa      gated_b       split_b       vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmgate_b_pb      gated_b       en            vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmdrive_b1_n     drive_b1      gated_b       gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmdrive_b1_p     drive_b1      gated_b       vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmdrive_b2_n     drive_b2      drive_b1      gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5
+                 ad=0.58   as=0.58   pd=4.58  ps=4.58
xmdrive_b2_p     drive_b2      drive_b1      vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5
+                 ad=1.16   as=1.16   pd=8.58  ps=8.58
xmdrive_b3_n     clk_b         drive_b2      gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=6    l=0.5
+                 ad=1.74   as=1.74   pd=12.58 ps=12.58
xmdrive_b3_p     clk_b         drive_b2      vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=12   l=0.5
+                 ad=3.48   as=3.48   pd=24.58 ps=24.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_enable_n        enable_n        gnd  2f
cw_go              go              gnd  3f
cw_go_n            go_n            gnd  2f
cw_go_stack1       go_stack1       gnd  1f
cw_go_stack2       go_stack2       gnd  1f
cw_delay1          delay1          gnd  1f
cw_delay2          delay2          gnd  1f
cw_delay3          delay3          gnd  2f
cw_delay4          delay4          gnd  2f
cw_osc_n           osc_n           gnd  2f
cw_edge            edge            gnd  2f
cw_pulse_n         pulse_n         gnd  3f
cw_pulse           pulse           gnd  3f
cw_next            next            gnd  2f
cw_master          master          gnd  1f
cw_master_n        master_n        gnd  2f
cw_master_keep     master_keep     gnd  1f
cw_phase_n         phase_n         gnd  3f
cw_phase           phase           gnd  3f
cw_slave_keep      slave_keep      gnd  1f
cw_split_a         split_a         gnd  2f
cw_split_b         split_b         gnd  2f
cw_gate_a_stack    gate_a_stack    gnd  1f
cw_gated_a         gated_a         gnd  2f
cw_drive_a1        drive_a1        gnd  2f
cw_drive_a2        drive_a2        gnd  3f
cw_gate_b_stack    gate_b_stack    gnd  1f
cw_gated_b         gated_b         gnd  2f
cw_drive_b1        drive_b1        gnd  2f
cw_drive_b2        drive_b2        gnd  3f

.ends clock_buffers
