Mikap disable bench
* ==============================================================================
* disable.sp : discharge and off current after enable falls
* ==============================================================================

.include $ROOT/cells/regulator.spice
.include $ROOT/cells/oscillator.spice
.include $ROOT/cells/mikap.spice

* The stacked MIM pairs have no DC path at their middle node.
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvcc    vcc_source    0 {vdd}
rvcc    vcc_source    vcc 0.5
vvlogic vlogic_source 0 {vlogic}
rvlogic vlogic_source vlogic 2
vvref   vref_source   0 {vref}
rvref   vref_source   vref 200

* ------------------------------------------------------------------------------
* Macro pins
* ------------------------------------------------------------------------------

* mikap_cal drops pump_en and replica_en and raises reached_clear at the first
* clock edge after enable falls (the Icarus reset test holds it to that), so the
* pins are driven here with that one-cycle response and no d_cosim.
venable  enable   0 pwl(0 {vlogic} 0.9u {vlogic} 0.901u 0)
vpumpen  l_pump_en 0 pwl(0 {vlogic} 1.0u {vlogic} 1.001u 0)
vclear   l_clear   0 pwl(0 0 1.0u 0 1.001u {vlogic})
vcode    l_code    0 {vlogic}

xdrive0  l_code    0 0 vlogic vlogic code0         sky130_fd_sc_hd__buf_2
xdrive1  0         0 0 vlogic vlogic code1         sky130_fd_sc_hd__buf_2
xdrive2  l_code    0 0 vlogic vlogic code2         sky130_fd_sc_hd__buf_2
xdrive3  0         0 0 vlogic vlogic code3         sky130_fd_sc_hd__buf_2
xdriveen l_pump_en 0 0 vlogic vlogic pump_en       sky130_fd_sc_hd__buf_2
xdriverp 0         0 0 vlogic vlogic replica_en    sky130_fd_sc_hd__buf_2
xdrivecl l_clear   0 0 vlogic vlogic reached_clear sky130_fd_sc_hd__buf_2
xreached reached   0 0 vlogic vlogic reached_logic sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Macro and load
* ------------------------------------------------------------------------------

xmikap code0 code1 code2 code3 pump_en replica_en reached_clear reached
+      vref vpgm vlogic vcc 0 mikap

cvpgm vpgm 0 50p
.ic v(vpgm)=7.0

* Each stacked MIM pair carries the same charge on both capacitors, as from
* power-up, since its middle node has no DC path. With vpgm above the trip
* point the gated clock holds plate_a3 and plate_b4 at vcc and plate_a4 and
* plate_b3 at ground, so the middle node starts halfway between its top node
* and its plate. Left to the operating point it would start at ground, and
* the pair would carry a split that no part ever has. The plates of stages 2
* and 4 share one phase, and those of stage 3 the other.
.ic v(xmikap.xpump.a2)={vdd} v(xmikap.xpump.am2)={0.5*vdd}
.ic v(xmikap.xpump.b2)={vdd} v(xmikap.xpump.bm2)={vdd}
.ic v(xmikap.xpump.a3)={vdd} v(xmikap.xpump.am3)={vdd}
.ic v(xmikap.xpump.a4)={vdd} v(xmikap.xpump.am4)={0.5*vdd}
.ic v(xmikap.xpump.b3)={vdd} v(xmikap.xpump.bm3)={0.5*vdd}
.ic v(xmikap.xpump.b4)={vdd} v(xmikap.xpump.bm4)={vdd}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vpgm enable vvcc#branch
save v(vcc) v(xmikap.vin) v(xmikap.xoscillator.ref) v(xmikap.xoscillator.refb) v(xmikap.xpump.a1) v(xmikap.xpump.a2) v(xmikap.xpump.a3) v(xmikap.xpump.a4) v(xmikap.xpump.am2) v(xmikap.xpump.am3) v(xmikap.xpump.am4) v(xmikap.xpump.b1) v(xmikap.xpump.b2) v(xmikap.xpump.b3) v(xmikap.xpump.b4) v(xmikap.xpump.bm2) v(xmikap.xpump.bm3) v(xmikap.xpump.bm4) v(xmikap.xpump.plate_a1) v(xmikap.xpump.plate_a2) v(xmikap.xpump.plate_a3) v(xmikap.xpump.plate_a4) v(xmikap.xpump.plate_b1) v(xmikap.xpump.plate_b2) v(xmikap.xpump.plate_b3) v(xmikap.xpump.plate_b4) v(xmikap.xregulator.fb) v(xmikap.xregulator.xdivider.top14)
tran 0.5n 10u 0 2n

meas tran t_fall       when v(enable)=0.8 fall=1
meas tran t_low        when v(vpgm)=0.5 fall=last
meas tran vpgm_at_fall find v(vpgm) at=$&t_fall
meas tran ivcc_off     avg vvcc#branch from=9u to=10u
let t_discharge_us = (t_low - t_fall) * 1e6
let ivcc_off_ua    = -ivcc_off * 1e6

.include $ROOT/benches/stress.inc

echo "vpgm_at_fall_v = $&vpgm_at_fall"
echo "t_discharge_us = $&t_discharge_us"
echo "ivcc_off_ua = $&ivcc_off_ua"
.endc

.end
