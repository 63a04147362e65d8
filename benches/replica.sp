Mikap replica load bench
* ==============================================================================
* replica.sp : replica sink current at the regulation point
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and vpgm
* ------------------------------------------------------------------------------
* vpgm is held at the regulation point, 7.0 V for the 1.2 V reference, through
* 10 Ohm and the 50 pF of the fuse node. The drop at 125 uA is 1.25 mV.

vvcc     vcc_source     0      {vdd}
rvcc     vcc_source     vcc    0.5
vvlogic  vlogic_source  0      {vlogic}
rvlogic  vlogic_source  vlogic 2
vvpgm    vpgm_source    0      {vref * 7.0 / 1.2}
rvpgm    vpgm_source    vpgm   10
cvpgm    vpgm           0      50p

* ------------------------------------------------------------------------------
* replica_en, its driver and level shifter
* ------------------------------------------------------------------------------
* Off to 0.5 us, on to 1.5 us, off again to the end.

venable  enable_source  0      pwl(0 0 0.5u 0 0.5003u {vlogic} 1.5u {vlogic} 1.5003u 0)
renable  enable_source  enable_in 50
xdrive   enable_in 0 0 vlogic vlogic replica_en sky130_fd_sc_hd__buf_2
xshift   replica_en replica replicab vlogic vcc 0 level_up

cw_replica  replica  0  10f
cw_replicab replicab 0  10f

xreplica replica replicab vpgm vcc 0 replica_load

.control
set num_threads=1
save vpgm replica vvpgm#branch
tran 1n 2u 0 2n

* ------------------------------------------------------------------------------
* Current at 7.0 V, on and off
* ------------------------------------------------------------------------------

meas tran vpgm_on   avg v(vpgm)        from=1.2u to=1.5u
meas tran ipgm_on   avg vvpgm#branch   from=1.2u to=1.5u
meas tran ipgm_off1 avg vvpgm#branch   from=0.3u to=0.5u
meas tran ipgm_off2 avg vvpgm#branch   from=1.8u to=2.0u
let replica_ua     = -ipgm_on * 1e6
let off_first_na   = -ipgm_off1 * 1e9
let off_last_na    = -ipgm_off2 * 1e9
let replica_off_na = off_first_na
if off_last_na gt replica_off_na
  let replica_off_na = off_last_na
end

echo "vpgm_on_v = $&vpgm_on"
echo "replica_ua = $&replica_ua"
echo "replica_off_na = $&replica_off_na"
.endc

.end
