.subckt onez_core clk p0 p9 vin vrefp vcm vcmx vrefn vthp vthn vzc vpre_hi vpre_lo ibias t3 t2 t1 t0
+ hia loa hib lob sync vdd vss
* a samples b's output, which carries vin in h0; b samples a's output
xa outb vin outa vxa vcmxw vrefpw vcmw vrefnw vpre_hi vpre_lo vthp vthn iba ena enab t0 t1 t2 t3
+ trka rsta vss stba prea refa hia loa vdd vss onez_stage
xb outa vin outb vxb vcmxw vrefpw vcmw vrefnw vpre_hi vpre_lo vthp vthn ibb enb enbb t0 t1 t2 t3
+ trkb rstb xsb stbb preb refb hib lob vdd vss onez_stage
xzcd vxa vxb vzc vcmw sel sta stb arm xfa xfb ibias iba ibb ena enab enb enbb trip vdd vss onez_zcd
xtgen clk p0 p9 trip rsta trka rstb trkb xsb stba stbb prea preb refa refb xfa xfb sel arm sync sta stb vdd vss onez_tgen

* reference wires shared by both mdacs
xrwp vrefp vrefpw Rparasitic r=5
xrwz vcm vcmw Rparasitic r=5
xrwx vcmx vcmxw Rparasitic r=5
xrwn vrefn vrefnw Rparasitic r=5

* wires between blocks
xwouta outa vss cparasitic c=20f
xwoutb outb vss cparasitic c=20f
xwvxa vxa vss cparasitic c=10f
xwvxb vxb vss cparasitic c=10f
.ends onez_core
