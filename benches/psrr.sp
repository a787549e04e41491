* Sisbam first resonator supply rejection

* Three runs out of reset with the bit held: an fs/4 input tone of 20 mV, a
* reference with neither tone, and 20 mV at 4 MHz on vdd. The held bit
* drives the resonator in every run, and its finite gain turns that drive
* into a slow fs/4 drift as large as the supply's effect, so the post script
* subtracts the reference run's growth. Each run lasts 10 cycles.

* supply, tone on from the third reset
Vvdd vdd_dc 0 {vdd}
Vripple vdd vdd_dc sin(0 20m 4meg 1.75u)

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

* Reset lasts 4 cycles and each later reset 3; each run lasts 10 cycles.
* rstin moves in the middle of phi2, away from the clock edges.
Vrun_drive run_drive 0 0
Xrun run run_drive vdd 0 sg13g2_inv_1
Vrst_drive rst_drive 0 pwl(0 0 234.4n 0 234.6n {vdd} 859.4n {vdd} 859.6n 0 1046.9n 0 1047.1n {vdd} 1671.9n {vdd} 1672.1n 0 1859.4n 0 1859.6n {vdd})
Xrstin rstin rst_drive vdd 0 sg13g2_inv_1
Xphases clkn run rstin phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb strobe vdd 0 sisbam_phases

* hold the bit high
Vbit_drive bit_drive 0 0
Xbit bit bit_drive vdd 0 sg13g2_inv_1
Xbitb bitb bit vdd 0 sg13g2_inv_1

* Input tone through 1 kOhm a side. The second pair of sources starts a
* whole number of tone periods later in antiphase, so the tone stops
* during the reset after the first run.
Vinp carrier_p stop_p sin({(vrefp + vrefn) / 2} 10m 4meg)
Vinn carrier_n stop_n sin({(vrefp + vrefn) / 2} -10m 4meg)
Vstop_p stop_p 0 sin(0 -10m 4meg 1u)
Vstop_n stop_n 0 sin(0 10m 4meg 1u)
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

* reltol 1e-3 keeps 60 runs inside the CI time, and the fit's standard
* error of each growth is printed beside it. 1 GOhm from every node to
* ground lets the reset operating point converge at slow_cold, which one
* mismatch sample missed with 1 TOhm. Its 1 ms time constant on the storage
* capacitors is far beyond the 2.5 us run.
.option method=gear reltol=1e-3 rshunt=1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(clk) v(rst) v(o1p) v(o1n) v(carrier_p) v(carrier_n) v(vdd)
tran 0.1n 2.485u 0 0.5n
wrdata psrr.txt v(clk) v(rst) v(o1p) v(o1n) v(carrier_p) v(carrier_n) v(vdd)
rusage time
.endc
.end
