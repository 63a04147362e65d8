Mikap scratch
xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp dp gp vs vs sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd gd gd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr vs rr 0 sky130_fd_pr__res_high_po w=0.35 l=35
vs vs 0 {vdd}
vdn dn 0 {vdd}
vgn gn 0 0
vdp dp 0 0
vgp gp 0 0
id vs gd 10u
vrr rr 0 0
.control
set num_threads=1
dc vgn 0 3.6 0.05
meas dc i33 find i(vdn) at=3.0
meas dc i18 find i(vdn) at=1.6
meas dc vt1 find v(gn) when i(vdn)=-1e-7
let rres = v(vs)/i(vrr)
meas dc rr find rres at=1.0
meas dc vgd find v(gd) at=1.0
echo "n_i3_ua = $&i33"
echo "n_i16_ua = $&i18"
echo "n_vt = $&vt1"
echo "r35 = $&rr"
echo "vgs10u_l2 = $&vgd"
dc vgp 0 3.6 0.05
meas dc pi0 find i(vdp) at=0
meas dc pvt find v(gp) when i(vdp)=1e-7
echo "p_i_full = $&pi0"
echo "p_vt_gate = $&pvt"
.endc
.end
