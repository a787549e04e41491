* Sisbam first resonator replay at its worst carrier phase
* Written by python3 -m sisbam.replay
.include spice/sisbam_res1.spice

* The ideal loop's -6 dBFS carrier at 191.0 deg from the release, second resonator at +0.0293, +0.0162 FS
* (start state 19 of 32, spread 0.05 FS), peaks at
* 0.6818 FS in cycle 66, 62.0 % of the room at 1.08 V.

* supply and references
Vvdd vdd 0 {vdd}
Vrefp refp_src 0 {vrefp}
Vrefn refn_src 0 {vrefn}
Rrefp refp_src refp 20
Rrefn refn_src refn 20
Crefp refp 0 20p
Crefn refn 0 20p

* bias
Vbias_supply bias_supply 0 {vdd}
Ibias bias_supply ibias {ibias}
Vpd_drive pd_drive 0 {vdd}
Xpd pd pd_drive vdd 0 sg13g2_inv_1
Xpdb pdb pd vdd 0 sg13g2_inv_1
Xbias ibias pbias nbias pd pdb vdd 0 sisbam_bias

* clock with 200 ps edges, phi1 while clk is high
Vclk clk 0 pulse(0 {vdd} 0 200p 200p 31.05n 62.5n)
Xclkn clkn clk vdd 0 sg13g2_inv_1

* release the reset after 8 cycles, with rstin falling in the middle of phi2
Vrun_drive run_drive 0 0
Xrun run run_drive vdd 0 sg13g2_inv_1
Vrst_drive rst_drive 0 pwl(0 0 484.400n 0 484.600n {vdd})
Xrstin rstin rst_drive vdd 0 sg13g2_inv_1
Xphases clkn run rstin phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb strobe vdd 0 sisbam_phases

* The bits replay open loop, so an error in the sampled carrier builds up
* in the resonator from cycle to cycle. Each carrier sample is therefore
* held through its phi1 and moved in the phi2 before, which makes the
* sampled value independent of the sampling instant at every corner.

* carrier through 1 kOhm a side
.param carrier_cm = {(vrefp + vrefn) / 2}
.param carrier_fs = {vrefp - vrefn}
Vinp carrier_p 0 pwl(
+ 0 {carrier_cm -0.245990 * carrier_fs} 41.000n {carrier_cm -0.245990 * carrier_fs} 45.000n {carrier_cm +0.047816 * carrier_fs} 103.500n {carrier_cm +0.047816 * carrier_fs}
+ 107.500n {carrier_cm +0.245990 * carrier_fs} 166.000n {carrier_cm +0.245990 * carrier_fs} 170.000n {carrier_cm -0.047816 * carrier_fs} 228.500n {carrier_cm -0.047816 * carrier_fs}
+ 232.500n {carrier_cm -0.245990 * carrier_fs} 291.000n {carrier_cm -0.245990 * carrier_fs} 295.000n {carrier_cm +0.047816 * carrier_fs} 353.500n {carrier_cm +0.047816 * carrier_fs}
+ 357.500n {carrier_cm +0.245990 * carrier_fs} 416.000n {carrier_cm +0.245990 * carrier_fs} 420.000n {carrier_cm -0.047816 * carrier_fs} 478.500n {carrier_cm -0.047816 * carrier_fs}
+ 482.500n {carrier_cm -0.245990 * carrier_fs} 541.000n {carrier_cm -0.245990 * carrier_fs} 545.000n {carrier_cm +0.047816 * carrier_fs} 603.500n {carrier_cm +0.047816 * carrier_fs}
+ 607.500n {carrier_cm +0.245990 * carrier_fs} 666.000n {carrier_cm +0.245990 * carrier_fs} 670.000n {carrier_cm -0.047816 * carrier_fs} 728.500n {carrier_cm -0.047816 * carrier_fs}
+ 732.500n {carrier_cm -0.245990 * carrier_fs} 791.000n {carrier_cm -0.245990 * carrier_fs} 795.000n {carrier_cm +0.047816 * carrier_fs} 853.500n {carrier_cm +0.047816 * carrier_fs}
+ 857.500n {carrier_cm +0.245990 * carrier_fs} 916.000n {carrier_cm +0.245990 * carrier_fs} 920.000n {carrier_cm -0.047816 * carrier_fs} 978.500n {carrier_cm -0.047816 * carrier_fs}
+ 982.500n {carrier_cm -0.245990 * carrier_fs} 1041.000n {carrier_cm -0.245990 * carrier_fs} 1045.000n {carrier_cm +0.047816 * carrier_fs} 1103.500n {carrier_cm +0.047816 * carrier_fs}
+ 1107.500n {carrier_cm +0.245990 * carrier_fs} 1166.000n {carrier_cm +0.245990 * carrier_fs} 1170.000n {carrier_cm -0.047816 * carrier_fs} 1228.500n {carrier_cm -0.047816 * carrier_fs}
+ 1232.500n {carrier_cm -0.245990 * carrier_fs} 1291.000n {carrier_cm -0.245990 * carrier_fs} 1295.000n {carrier_cm +0.047816 * carrier_fs} 1353.500n {carrier_cm +0.047816 * carrier_fs}
+ 1357.500n {carrier_cm +0.245990 * carrier_fs} 1416.000n {carrier_cm +0.245990 * carrier_fs} 1420.000n {carrier_cm -0.047816 * carrier_fs} 1478.500n {carrier_cm -0.047816 * carrier_fs}
+ 1482.500n {carrier_cm -0.245990 * carrier_fs} 1541.000n {carrier_cm -0.245990 * carrier_fs} 1545.000n {carrier_cm +0.047816 * carrier_fs} 1603.500n {carrier_cm +0.047816 * carrier_fs}
+ 1607.500n {carrier_cm +0.245990 * carrier_fs} 1666.000n {carrier_cm +0.245990 * carrier_fs} 1670.000n {carrier_cm -0.047816 * carrier_fs} 1728.500n {carrier_cm -0.047816 * carrier_fs}
+ 1732.500n {carrier_cm -0.245990 * carrier_fs} 1791.000n {carrier_cm -0.245990 * carrier_fs} 1795.000n {carrier_cm +0.047816 * carrier_fs} 1853.500n {carrier_cm +0.047816 * carrier_fs}
+ 1857.500n {carrier_cm +0.245990 * carrier_fs} 1916.000n {carrier_cm +0.245990 * carrier_fs} 1920.000n {carrier_cm -0.047816 * carrier_fs} 1978.500n {carrier_cm -0.047816 * carrier_fs}
+ 1982.500n {carrier_cm -0.245990 * carrier_fs} 2041.000n {carrier_cm -0.245990 * carrier_fs} 2045.000n {carrier_cm +0.047816 * carrier_fs} 2103.500n {carrier_cm +0.047816 * carrier_fs}
+ 2107.500n {carrier_cm +0.245990 * carrier_fs} 2166.000n {carrier_cm +0.245990 * carrier_fs} 2170.000n {carrier_cm -0.047816 * carrier_fs} 2228.500n {carrier_cm -0.047816 * carrier_fs}
+ 2232.500n {carrier_cm -0.245990 * carrier_fs} 2291.000n {carrier_cm -0.245990 * carrier_fs} 2295.000n {carrier_cm +0.047816 * carrier_fs} 2353.500n {carrier_cm +0.047816 * carrier_fs}
+ 2357.500n {carrier_cm +0.245990 * carrier_fs} 2416.000n {carrier_cm +0.245990 * carrier_fs} 2420.000n {carrier_cm -0.047816 * carrier_fs} 2478.500n {carrier_cm -0.047816 * carrier_fs}
+ 2482.500n {carrier_cm -0.245990 * carrier_fs} 2541.000n {carrier_cm -0.245990 * carrier_fs} 2545.000n {carrier_cm +0.047816 * carrier_fs} 2603.500n {carrier_cm +0.047816 * carrier_fs}
+ 2607.500n {carrier_cm +0.245990 * carrier_fs} 2666.000n {carrier_cm +0.245990 * carrier_fs} 2670.000n {carrier_cm -0.047816 * carrier_fs} 2728.500n {carrier_cm -0.047816 * carrier_fs}
+ 2732.500n {carrier_cm -0.245990 * carrier_fs} 2791.000n {carrier_cm -0.245990 * carrier_fs} 2795.000n {carrier_cm +0.047816 * carrier_fs} 2853.500n {carrier_cm +0.047816 * carrier_fs}
+ 2857.500n {carrier_cm +0.245990 * carrier_fs} 2916.000n {carrier_cm +0.245990 * carrier_fs} 2920.000n {carrier_cm -0.047816 * carrier_fs} 2978.500n {carrier_cm -0.047816 * carrier_fs}
+ 2982.500n {carrier_cm -0.245990 * carrier_fs} 3041.000n {carrier_cm -0.245990 * carrier_fs} 3045.000n {carrier_cm +0.047816 * carrier_fs} 3103.500n {carrier_cm +0.047816 * carrier_fs}
+ 3107.500n {carrier_cm +0.245990 * carrier_fs} 3166.000n {carrier_cm +0.245990 * carrier_fs} 3170.000n {carrier_cm -0.047816 * carrier_fs} 3228.500n {carrier_cm -0.047816 * carrier_fs}
+ 3232.500n {carrier_cm -0.245990 * carrier_fs} 3291.000n {carrier_cm -0.245990 * carrier_fs} 3295.000n {carrier_cm +0.047816 * carrier_fs} 3353.500n {carrier_cm +0.047816 * carrier_fs}
+ 3357.500n {carrier_cm +0.245990 * carrier_fs} 3416.000n {carrier_cm +0.245990 * carrier_fs} 3420.000n {carrier_cm -0.047816 * carrier_fs} 3478.500n {carrier_cm -0.047816 * carrier_fs}
+ 3482.500n {carrier_cm -0.245990 * carrier_fs} 3541.000n {carrier_cm -0.245990 * carrier_fs} 3545.000n {carrier_cm +0.047816 * carrier_fs} 3603.500n {carrier_cm +0.047816 * carrier_fs}
+ 3607.500n {carrier_cm +0.245990 * carrier_fs} 3666.000n {carrier_cm +0.245990 * carrier_fs} 3670.000n {carrier_cm -0.047816 * carrier_fs} 3728.500n {carrier_cm -0.047816 * carrier_fs}
+ 3732.500n {carrier_cm -0.245990 * carrier_fs} 3791.000n {carrier_cm -0.245990 * carrier_fs} 3795.000n {carrier_cm +0.047816 * carrier_fs} 3853.500n {carrier_cm +0.047816 * carrier_fs}
+ 3857.500n {carrier_cm +0.245990 * carrier_fs} 3916.000n {carrier_cm +0.245990 * carrier_fs} 3920.000n {carrier_cm -0.047816 * carrier_fs} 3978.500n {carrier_cm -0.047816 * carrier_fs}
+ 3982.500n {carrier_cm -0.245990 * carrier_fs} 4041.000n {carrier_cm -0.245990 * carrier_fs} 4045.000n {carrier_cm +0.047816 * carrier_fs} 4103.500n {carrier_cm +0.047816 * carrier_fs}
+ 4107.500n {carrier_cm +0.245990 * carrier_fs} 4166.000n {carrier_cm +0.245990 * carrier_fs} 4170.000n {carrier_cm -0.047816 * carrier_fs} 4228.500n {carrier_cm -0.047816 * carrier_fs}
+ 4232.500n {carrier_cm -0.245990 * carrier_fs} 4291.000n {carrier_cm -0.245990 * carrier_fs} 4295.000n {carrier_cm +0.047816 * carrier_fs} 4353.500n {carrier_cm +0.047816 * carrier_fs}
+ 4357.500n {carrier_cm +0.245990 * carrier_fs} 4416.000n {carrier_cm +0.245990 * carrier_fs} 4420.000n {carrier_cm -0.047816 * carrier_fs} 4478.500n {carrier_cm -0.047816 * carrier_fs}
+ 4482.500n {carrier_cm -0.245990 * carrier_fs} 4541.000n {carrier_cm -0.245990 * carrier_fs} 4545.000n {carrier_cm +0.047816 * carrier_fs} 4603.500n {carrier_cm +0.047816 * carrier_fs}
+ 4607.500n {carrier_cm +0.245990 * carrier_fs} 4666.000n {carrier_cm +0.245990 * carrier_fs} 4670.000n {carrier_cm -0.047816 * carrier_fs} 4728.500n {carrier_cm -0.047816 * carrier_fs}
+ 4732.500n {carrier_cm -0.245990 * carrier_fs} 4791.000n {carrier_cm -0.245990 * carrier_fs} 4795.000n {carrier_cm +0.047816 * carrier_fs} 4853.500n {carrier_cm +0.047816 * carrier_fs}
+ 4857.500n {carrier_cm +0.245990 * carrier_fs} 4916.000n {carrier_cm +0.245990 * carrier_fs} 4920.000n {carrier_cm -0.047816 * carrier_fs} 4978.500n {carrier_cm -0.047816 * carrier_fs}
+ 4982.500n {carrier_cm -0.245990 * carrier_fs} 5041.000n {carrier_cm -0.245990 * carrier_fs} 5045.000n {carrier_cm +0.047816 * carrier_fs} 5103.500n {carrier_cm +0.047816 * carrier_fs}
+ 5107.500n {carrier_cm +0.245990 * carrier_fs} 5166.000n {carrier_cm +0.245990 * carrier_fs} 5170.000n {carrier_cm -0.047816 * carrier_fs})
Vinn carrier_n 0 pwl(
+ 0 {carrier_cm +0.245990 * carrier_fs} 41.000n {carrier_cm +0.245990 * carrier_fs} 45.000n {carrier_cm -0.047816 * carrier_fs} 103.500n {carrier_cm -0.047816 * carrier_fs}
+ 107.500n {carrier_cm -0.245990 * carrier_fs} 166.000n {carrier_cm -0.245990 * carrier_fs} 170.000n {carrier_cm +0.047816 * carrier_fs} 228.500n {carrier_cm +0.047816 * carrier_fs}
+ 232.500n {carrier_cm +0.245990 * carrier_fs} 291.000n {carrier_cm +0.245990 * carrier_fs} 295.000n {carrier_cm -0.047816 * carrier_fs} 353.500n {carrier_cm -0.047816 * carrier_fs}
+ 357.500n {carrier_cm -0.245990 * carrier_fs} 416.000n {carrier_cm -0.245990 * carrier_fs} 420.000n {carrier_cm +0.047816 * carrier_fs} 478.500n {carrier_cm +0.047816 * carrier_fs}
+ 482.500n {carrier_cm +0.245990 * carrier_fs} 541.000n {carrier_cm +0.245990 * carrier_fs} 545.000n {carrier_cm -0.047816 * carrier_fs} 603.500n {carrier_cm -0.047816 * carrier_fs}
+ 607.500n {carrier_cm -0.245990 * carrier_fs} 666.000n {carrier_cm -0.245990 * carrier_fs} 670.000n {carrier_cm +0.047816 * carrier_fs} 728.500n {carrier_cm +0.047816 * carrier_fs}
+ 732.500n {carrier_cm +0.245990 * carrier_fs} 791.000n {carrier_cm +0.245990 * carrier_fs} 795.000n {carrier_cm -0.047816 * carrier_fs} 853.500n {carrier_cm -0.047816 * carrier_fs}
+ 857.500n {carrier_cm -0.245990 * carrier_fs} 916.000n {carrier_cm -0.245990 * carrier_fs} 920.000n {carrier_cm +0.047816 * carrier_fs} 978.500n {carrier_cm +0.047816 * carrier_fs}
+ 982.500n {carrier_cm +0.245990 * carrier_fs} 1041.000n {carrier_cm +0.245990 * carrier_fs} 1045.000n {carrier_cm -0.047816 * carrier_fs} 1103.500n {carrier_cm -0.047816 * carrier_fs}
+ 1107.500n {carrier_cm -0.245990 * carrier_fs} 1166.000n {carrier_cm -0.245990 * carrier_fs} 1170.000n {carrier_cm +0.047816 * carrier_fs} 1228.500n {carrier_cm +0.047816 * carrier_fs}
+ 1232.500n {carrier_cm +0.245990 * carrier_fs} 1291.000n {carrier_cm +0.245990 * carrier_fs} 1295.000n {carrier_cm -0.047816 * carrier_fs} 1353.500n {carrier_cm -0.047816 * carrier_fs}
+ 1357.500n {carrier_cm -0.245990 * carrier_fs} 1416.000n {carrier_cm -0.245990 * carrier_fs} 1420.000n {carrier_cm +0.047816 * carrier_fs} 1478.500n {carrier_cm +0.047816 * carrier_fs}
+ 1482.500n {carrier_cm +0.245990 * carrier_fs} 1541.000n {carrier_cm +0.245990 * carrier_fs} 1545.000n {carrier_cm -0.047816 * carrier_fs} 1603.500n {carrier_cm -0.047816 * carrier_fs}
+ 1607.500n {carrier_cm -0.245990 * carrier_fs} 1666.000n {carrier_cm -0.245990 * carrier_fs} 1670.000n {carrier_cm +0.047816 * carrier_fs} 1728.500n {carrier_cm +0.047816 * carrier_fs}
+ 1732.500n {carrier_cm +0.245990 * carrier_fs} 1791.000n {carrier_cm +0.245990 * carrier_fs} 1795.000n {carrier_cm -0.047816 * carrier_fs} 1853.500n {carrier_cm -0.047816 * carrier_fs}
+ 1857.500n {carrier_cm -0.245990 * carrier_fs} 1916.000n {carrier_cm -0.245990 * carrier_fs} 1920.000n {carrier_cm +0.047816 * carrier_fs} 1978.500n {carrier_cm +0.047816 * carrier_fs}
+ 1982.500n {carrier_cm +0.245990 * carrier_fs} 2041.000n {carrier_cm +0.245990 * carrier_fs} 2045.000n {carrier_cm -0.047816 * carrier_fs} 2103.500n {carrier_cm -0.047816 * carrier_fs}
+ 2107.500n {carrier_cm -0.245990 * carrier_fs} 2166.000n {carrier_cm -0.245990 * carrier_fs} 2170.000n {carrier_cm +0.047816 * carrier_fs} 2228.500n {carrier_cm +0.047816 * carrier_fs}
+ 2232.500n {carrier_cm +0.245990 * carrier_fs} 2291.000n {carrier_cm +0.245990 * carrier_fs} 2295.000n {carrier_cm -0.047816 * carrier_fs} 2353.500n {carrier_cm -0.047816 * carrier_fs}
+ 2357.500n {carrier_cm -0.245990 * carrier_fs} 2416.000n {carrier_cm -0.245990 * carrier_fs} 2420.000n {carrier_cm +0.047816 * carrier_fs} 2478.500n {carrier_cm +0.047816 * carrier_fs}
+ 2482.500n {carrier_cm +0.245990 * carrier_fs} 2541.000n {carrier_cm +0.245990 * carrier_fs} 2545.000n {carrier_cm -0.047816 * carrier_fs} 2603.500n {carrier_cm -0.047816 * carrier_fs}
+ 2607.500n {carrier_cm -0.245990 * carrier_fs} 2666.000n {carrier_cm -0.245990 * carrier_fs} 2670.000n {carrier_cm +0.047816 * carrier_fs} 2728.500n {carrier_cm +0.047816 * carrier_fs}
+ 2732.500n {carrier_cm +0.245990 * carrier_fs} 2791.000n {carrier_cm +0.245990 * carrier_fs} 2795.000n {carrier_cm -0.047816 * carrier_fs} 2853.500n {carrier_cm -0.047816 * carrier_fs}
+ 2857.500n {carrier_cm -0.245990 * carrier_fs} 2916.000n {carrier_cm -0.245990 * carrier_fs} 2920.000n {carrier_cm +0.047816 * carrier_fs} 2978.500n {carrier_cm +0.047816 * carrier_fs}
+ 2982.500n {carrier_cm +0.245990 * carrier_fs} 3041.000n {carrier_cm +0.245990 * carrier_fs} 3045.000n {carrier_cm -0.047816 * carrier_fs} 3103.500n {carrier_cm -0.047816 * carrier_fs}
+ 3107.500n {carrier_cm -0.245990 * carrier_fs} 3166.000n {carrier_cm -0.245990 * carrier_fs} 3170.000n {carrier_cm +0.047816 * carrier_fs} 3228.500n {carrier_cm +0.047816 * carrier_fs}
+ 3232.500n {carrier_cm +0.245990 * carrier_fs} 3291.000n {carrier_cm +0.245990 * carrier_fs} 3295.000n {carrier_cm -0.047816 * carrier_fs} 3353.500n {carrier_cm -0.047816 * carrier_fs}
+ 3357.500n {carrier_cm -0.245990 * carrier_fs} 3416.000n {carrier_cm -0.245990 * carrier_fs} 3420.000n {carrier_cm +0.047816 * carrier_fs} 3478.500n {carrier_cm +0.047816 * carrier_fs}
+ 3482.500n {carrier_cm +0.245990 * carrier_fs} 3541.000n {carrier_cm +0.245990 * carrier_fs} 3545.000n {carrier_cm -0.047816 * carrier_fs} 3603.500n {carrier_cm -0.047816 * carrier_fs}
+ 3607.500n {carrier_cm -0.245990 * carrier_fs} 3666.000n {carrier_cm -0.245990 * carrier_fs} 3670.000n {carrier_cm +0.047816 * carrier_fs} 3728.500n {carrier_cm +0.047816 * carrier_fs}
+ 3732.500n {carrier_cm +0.245990 * carrier_fs} 3791.000n {carrier_cm +0.245990 * carrier_fs} 3795.000n {carrier_cm -0.047816 * carrier_fs} 3853.500n {carrier_cm -0.047816 * carrier_fs}
+ 3857.500n {carrier_cm -0.245990 * carrier_fs} 3916.000n {carrier_cm -0.245990 * carrier_fs} 3920.000n {carrier_cm +0.047816 * carrier_fs} 3978.500n {carrier_cm +0.047816 * carrier_fs}
+ 3982.500n {carrier_cm +0.245990 * carrier_fs} 4041.000n {carrier_cm +0.245990 * carrier_fs} 4045.000n {carrier_cm -0.047816 * carrier_fs} 4103.500n {carrier_cm -0.047816 * carrier_fs}
+ 4107.500n {carrier_cm -0.245990 * carrier_fs} 4166.000n {carrier_cm -0.245990 * carrier_fs} 4170.000n {carrier_cm +0.047816 * carrier_fs} 4228.500n {carrier_cm +0.047816 * carrier_fs}
+ 4232.500n {carrier_cm +0.245990 * carrier_fs} 4291.000n {carrier_cm +0.245990 * carrier_fs} 4295.000n {carrier_cm -0.047816 * carrier_fs} 4353.500n {carrier_cm -0.047816 * carrier_fs}
+ 4357.500n {carrier_cm -0.245990 * carrier_fs} 4416.000n {carrier_cm -0.245990 * carrier_fs} 4420.000n {carrier_cm +0.047816 * carrier_fs} 4478.500n {carrier_cm +0.047816 * carrier_fs}
+ 4482.500n {carrier_cm +0.245990 * carrier_fs} 4541.000n {carrier_cm +0.245990 * carrier_fs} 4545.000n {carrier_cm -0.047816 * carrier_fs} 4603.500n {carrier_cm -0.047816 * carrier_fs}
+ 4607.500n {carrier_cm -0.245990 * carrier_fs} 4666.000n {carrier_cm -0.245990 * carrier_fs} 4670.000n {carrier_cm +0.047816 * carrier_fs} 4728.500n {carrier_cm +0.047816 * carrier_fs}
+ 4732.500n {carrier_cm +0.245990 * carrier_fs} 4791.000n {carrier_cm +0.245990 * carrier_fs} 4795.000n {carrier_cm -0.047816 * carrier_fs} 4853.500n {carrier_cm -0.047816 * carrier_fs}
+ 4857.500n {carrier_cm -0.245990 * carrier_fs} 4916.000n {carrier_cm -0.245990 * carrier_fs} 4920.000n {carrier_cm +0.047816 * carrier_fs} 4978.500n {carrier_cm +0.047816 * carrier_fs}
+ 4982.500n {carrier_cm +0.245990 * carrier_fs} 5041.000n {carrier_cm +0.245990 * carrier_fs} 5045.000n {carrier_cm -0.047816 * carrier_fs} 5103.500n {carrier_cm -0.047816 * carrier_fs}
+ 5107.500n {carrier_cm -0.245990 * carrier_fs} 5166.000n {carrier_cm -0.245990 * carrier_fs} 5170.000n {carrier_cm +0.047816 * carrier_fs})
Rinp carrier_p inp 1k
Rinn carrier_n inn 1k

* bits of the ideal loop, changing after the falling clk edge like the comparator's
Vbit_drive bit_drive 0 pwl(
+ 0 {vdd} 781.550n {vdd} 781.750n 0 1031.550n 0
+ 1031.750n {vdd} 1094.050n {vdd} 1094.250n 0 1281.550n 0
+ 1281.750n {vdd} 1344.050n {vdd} 1344.250n 0 1531.550n 0
+ 1531.750n {vdd} 1594.050n {vdd} 1594.250n 0 1656.550n 0
+ 1656.750n {vdd} 1719.050n {vdd} 1719.250n 0 1969.050n 0
+ 1969.250n {vdd} 2156.550n {vdd} 2156.750n 0 2281.550n 0
+ 2281.750n {vdd} 2344.050n {vdd} 2344.250n 0 2469.050n 0
+ 2469.250n {vdd} 2531.550n {vdd} 2531.750n 0 2594.050n 0
+ 2594.250n {vdd} 2656.550n {vdd} 2656.750n 0 2719.050n 0
+ 2719.250n {vdd} 3094.050n {vdd} 3094.250n 0 3281.550n 0
+ 3281.750n {vdd} 3594.050n {vdd} 3594.250n 0 3781.550n 0
+ 3781.750n {vdd} 4094.050n {vdd} 4094.250n 0 4219.050n 0
+ 4219.250n {vdd} 4406.550n {vdd} 4406.750n 0 4656.550n 0
+ 4656.750n {vdd} 4906.550n {vdd} 4906.750n 0 5031.550n 0
+ 5031.750n {vdd} 5094.050n {vdd} 5094.250n 0 5219.050n 0
+ 5219.250n {vdd})
Xbit bit bit_drive vdd 0 sg13g2_inv_1
Xbitb bitb bit vdd 0 sg13g2_inv_1
Cw_bit bit 0 20f
Cw_bitb bitb 0 20f

* first resonator
Xres1 inp inn o1p o1n refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pbias nbias pdb vdd 0 sisbam_res1

* wire estimates between the resonators
Cw_o1p o1p 0 15f
Cw_o1n o1n 0 15f

* second resonator's network with an ideal op-amp
Xnetwork2 o1p o1n out2p out2n sum2p sum2n refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pdb vdd 0 sisbam_res2_network
Vsum2p sum2p 0 {vrefn}
Vsum2n sum2n 0 {vrefn}
Vout2p out2p 0 {(vrefp + vrefn) / 2}
Vout2n out2n 0 {(vrefp + vrefn) / 2}

* Ideal first resonator at the end of each phi2 from the release, in full
* scale, which the post script compares with the run
* y1: 0.12701 0.27391 0.24599 -0.04782 -0.61898 -0.17828 0.49198 -0.09563
* y1: -0.36497 -0.13046 0.23797 -0.14345 -0.11096 -0.08265 -0.01604 -0.19126
* y1: 0.14305 -0.03483 0.22995 -0.23908 -0.60294 0.01299 0.47594 0.21311
* y1: -0.34893 0.06080 0.22193 -0.33471 -0.09492 0.10862 -0.03208 0.11748
* y1: -0.34091 0.15643 0.21391 0.06966 -0.08690 0.20425 0.45990 0.02184
* y1: -0.33289 -0.24794 0.20588 -0.02597 -0.07888 0.29988 0.45187 -0.07379
* y1: -0.32487 -0.15231 0.19786 -0.12160 -0.07086 0.39551 0.44385 -0.16942
* y1: -0.31685 -0.05668 0.18984 0.28277 -0.06284 -0.00886 -0.06417 -0.26505
* y1: -0.30883 0.03896 0.68182 0.18714 -0.55482 0.08677 0.42781 -0.36068
* y1: -0.30081 0.13459 0.17380 0.09151

* 1 GOhm from every node to ground lets the reset operating point converge
* at slow_cold, as in the psrr bench.
.option method=gear reltol=1e-3 rshunt=1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(clk) v(rstin) v(o1p) v(o1n)
tran 0.1n 5250.500n 0 1n
wrdata replay.txt v(clk) v(rstin) v(o1p) v(o1n)
rusage time totiter tranpoints
.endc
.end
