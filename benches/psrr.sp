* Sisbam first resonator supply rejection

* Two runs out of reset with the bit held: an fs/4 input tone of 20 mV, then
* 20 mV at 4 MHz on vdd. Each run lasts 16 cycles after its reset.

* supply, tone on from the second reset
Vvdd vdd_dc 0 {vdd}
Vripple vdd vdd_dc sin(0 20m 4meg 1.5625u)

* references through the chip's buffers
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

* Reset lasts 8 cycles, the first run 16, the second reset 3 and the second
* run 17. rstin moves in the middle of phi2, away from the clock edges.
Vrun_drive run_drive 0 0
Xrun run run_drive vdd 0 sg13g2_inv_1
Vrst_drive rst_drive 0 pwl(0 0 484.4n 0 484.6n {vdd} 1546.9n {vdd} 1547.1n 0 1734.4n 0 1734.6n {vdd})
Xrstin rstin rst_drive vdd 0 sg13g2_inv_1
Xphases clkn run rstin phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb strobe vdd 0 sisbam_phases

* hold the bit high
Vbit_drive bit_drive 0 0
Xbit bit bit_drive vdd 0 sg13g2_inv_1
Xbitb bitb bit vdd 0 sg13g2_inv_1

* Input tone through 1 kOhm a side. The second pair of sources starts a
* whole number of tone periods later in antiphase, so the tone stops
* exactly at the end of the first run.
Vinp carrier_p stop_p sin({(vrefp + vrefn) / 2} 10m 4meg)
Vinn carrier_n stop_n sin({(vrefp + vrefn) / 2} -10m 4meg)
Vstop_p stop_p 0 sin(0 -10m 4meg 1.5u)
Vstop_n stop_n 0 sin(0 10m 4meg 1.5u)
Rinp carrier_p inp 1k
Rinn carrier_n inn 1k

* first resonator, loaded by the second
Xres1 inp inn o1p o1n refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pbias nbias pdb vdd 0 sisbam_res1
Xres2 o1p o1n o2p o2n refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pbias nbias pdb vdd 0 sisbam_res2

* wire estimates between blocks, comparator input on the second resonator
Cw_o1p o1p 0 15f
Cw_o1n o1n 0 15f
Cw_o2p o2p 0 25f
Cw_o2n o2n 0 25f

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(clk) v(rst) v(o1p) v(o1n) v(carrier_p) v(carrier_n) v(vdd)
tran 0.1n 2.815u 0 0.5n
wrdata psrr.txt v(clk) v(rst) v(o1p) v(o1n) v(carrier_p) v(carrier_n) v(vdd)
rusage time
.endc
.end
