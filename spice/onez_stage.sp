.subckt onez_stage in ext out vx vcmx vrefp vcm vrefn vpre_hi vpre_lo vthp vthn ib en enb t0 t1 t2 t3
+ trk rst xs stb pre ref hi lo vdd vss
xmdac in ext out vx vcmx vrefp vcm vrefn vpre_hi vpre_lo trk rst xs rp rz rn ph pl vdd vss onez_mdac
xisrc ib out en enb t0 t1 t2 t3 vdd vss onez_isrc
xsadc in vthp vthn stb pre ref hi lo ph pl rp rz rn vdd vss onez_sadc
.ends onez_stage
