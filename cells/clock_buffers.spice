* ==============================================================================
* clock_buffers.spice : clock gate, phase splitter and drivers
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

* ------------------------------------------------------------------------------
* Phase splitter
* ------------------------------------------------------------------------------
* phase_a is osc through two inverters, phase_b its complement through an
* always-on transmission gate and one inverter, so the two arrive together.
* osc_n also clocks the latches.

xmsplit_a1_n     osc_n         osc           gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmsplit_a1_p     osc_n         osc           vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmsplit_a2_n     phase_a       osc_n         gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmsplit_a2_p     phase_a       osc_n         vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmsplit_b1_n     osc           vcc           osc_pass      gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmsplit_b1_p     osc           gnd           osc_pass      vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmsplit_b2_n     phase_b       osc_pass      gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmsplit_b2_p     phase_b       osc_pass      vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38

* ------------------------------------------------------------------------------
* Gate latches
* ------------------------------------------------------------------------------
* Latch a is open while osc is low and latch b while osc is high, so each
* output can only change while its own phase is held low by the NAND below.
* Both close one inverter ahead of the phase that they gate.

* latch a
xmlatch_a_in_n   go            osc_n         store_a       gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmlatch_a_in_p   go            osc           store_a       vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmlatch_a_inv_n  store_a_n     store_a       gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmlatch_a_inv_p  store_a_n     store_a       vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
* weak keeper
xmlatch_a_keep_n keep_a        store_a_n     gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
+                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmlatch_a_keep_p keep_a        store_a_n     vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
+                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmlatch_a_hold_n keep_a        osc           store_a       gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmlatch_a_hold_p keep_a        osc_n         store_a       vcc  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmlatch_a_out_n  pass_a        store_a_n     gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmlatch_a_out_p  pass_a        store_a_n     vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38

* latch b
xmlatch_b_in_n   go            osc           store_b       gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmlatch_b_in_p   go            osc_n         store_b       vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmlatch_b_inv_n  store_b_n     store_b       gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmlatch_b_inv_p  store_b_n     store_b       vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
* weak keeper
xmlatch_b_keep_n keep_b        store_b_n     gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
+                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmlatch_b_keep_p keep_b        store_b_n     vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
+                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmlatch_b_hold_n keep_b        osc_n         store_b       gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmlatch_b_hold_p keep_b        osc           store_b       vcc  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+                 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xmlatch_b_out_n  pass_b        store_b_n     gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=0.5
+                 ad=0.203  as=0.203  pd=1.98  ps=1.98
xmlatch_b_out_p  pass_b        store_b_n     vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38

* ------------------------------------------------------------------------------
* Gates and drivers
* ------------------------------------------------------------------------------
* The NAND sees en directly, so a disabled block holds clk_b low even
* while osc rests low. Each driver is three times the one ahead of it.

* clk_a
* three in series
xmgate_a_na      gated_a       phase_a       gate_a_stack1 gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2.1  l=0.5
+                 ad=0.609  as=0.609  pd=4.78  ps=4.78
xmgate_a_nb      gate_a_stack1 pass_a        gate_a_stack2 gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2.1  l=0.5
+                 ad=0.609  as=0.609  pd=4.78  ps=4.78
xmgate_a_nc      gate_a_stack2 en            gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2.1  l=0.5
+                 ad=0.609  as=0.609  pd=4.78  ps=4.78
xmgate_a_pa      gated_a       phase_a       vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmgate_a_pb      gated_a       pass_a        vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmgate_a_pc      gated_a       en            vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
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
* three in series
xmgate_b_na      gated_b       phase_b       gate_b_stack1 gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2.1  l=0.5
+                 ad=0.609  as=0.609  pd=4.78  ps=4.78
xmgate_b_nb      gate_b_stack1 pass_b        gate_b_stack2 gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2.1  l=0.5
+                 ad=0.609  as=0.609  pd=4.78  ps=4.78
xmgate_b_nc      gate_b_stack2 en            gnd           gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2.1  l=0.5
+                 ad=0.609  as=0.609  pd=4.78  ps=4.78
xmgate_b_pa      gated_b       phase_b       vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmgate_b_pb      gated_b       pass_b        vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
+                 ad=0.406  as=0.406  pd=3.38  ps=3.38
xmgate_b_pc      gated_b       en            vcc           vcc  sky130_fd_pr__pfet_g5v0d10v5 w=1.4  l=0.5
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
cw_go_stack1       go_stack1       gnd  1f
cw_go_stack2       go_stack2       gnd  1f
cw_osc_n           osc_n           gnd  3f
cw_phase_a         phase_a         gnd  2f
cw_osc_pass        osc_pass        gnd  2f
cw_phase_b         phase_b         gnd  2f
cw_store_a         store_a         gnd  2f
cw_store_a_n       store_a_n       gnd  2f
cw_keep_a          keep_a          gnd  1f
cw_pass_a          pass_a          gnd  2f
cw_store_b         store_b         gnd  2f
cw_store_b_n       store_b_n       gnd  2f
cw_keep_b          keep_b          gnd  1f
cw_pass_b          pass_b          gnd  2f
cw_gate_a_stack1   gate_a_stack1   gnd  1f
cw_gate_a_stack2   gate_a_stack2   gnd  1f
cw_gated_a         gated_a         gnd  2f
cw_drive_a1        drive_a1        gnd  2f
cw_drive_a2        drive_a2        gnd  3f
cw_gate_b_stack1   gate_b_stack1   gnd  1f
cw_gate_b_stack2   gate_b_stack2   gnd  1f
cw_gated_b         gated_b         gnd  2f
cw_drive_b1        drive_b1        gnd  2f
cw_drive_b2        drive_b2        gnd  3f

.ends clock_buffers
