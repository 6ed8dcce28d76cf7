.subckt onez_sadc in vthp vthn stb pre ref hi lo ph pl rp rz rn vdd vss
* comparators
xcmphi in vthp stb hi hib vdd vss onez_cmp
xcmplo in vthn stb lo lob vdd vss onez_cmp

* decoder: +1 on hi, 0 on lo alone, -1 otherwise
xnone none hi lo vdd vss sg13g2_nor2_1
xsome some none vdd vss sg13g2_inv_1
xmid mid lo hib vdd vss sg13g2_and2_1
xph ph pre some vdd vss sg13g2_and2_2
xpl pl pre none vdd vss sg13g2_and2_2
xrp rp ref hi vdd vss sg13g2_and2_2
xrz rz ref mid vdd vss sg13g2_and2_2
xrn rn ref none vdd vss sg13g2_and2_2
.ends onez_sadc
