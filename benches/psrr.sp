* Sisbam first resonator supply rejection
.include spice/sisbam_res1.spice

* Two runs out of reset with the bit held: an fs/4 input tone of 20 mV,
* then 20 mV at 4 MHz on vdd for 18 cycles. The held bit drives the
* resonator in both runs, and its finite gain turns that drive into a slow
* fs/4 drift several times the supply's growth. The drift depends on the
* state that each reset leaves, so a separate reference run does not cancel
* it. The supply tone therefore flips its phase halfway through the run,
* and the post script takes the supply's growth from the difference of the
* two halves, whose drifts differ only by the change of the state's
* amplitude, which the script scales out.

* Supply tone from cycle 12, two cycles ahead of the supply run's release.
* Vflip starts at a zero crossing at cycle 22 with twice the amplitude, so
* the sum turns to the opposite phase two cycles ahead of the second half.
Vvdd vdd_dc 0 {vdd}
Vripple vdd_ripple vdd_dc sin(0 20m 4meg 750n)
Vflip vdd vdd_ripple sin(0 40m 4meg 1375n)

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

* The first reset lasts 4 cycles, and the input run gives the op-amps'
* common mode the further 8 cycles that it needs after the operating point.
* rstin moves in the middle of phi2, away from the clock edges, and the runs
* leave reset at cycles 4 and 14.
Vrun_drive run_drive 0 0
Xrun run run_drive vdd 0 sg13g2_inv_1
Vrst_drive rst_drive 0 pwl(0 0 234.4n 0 234.6n {vdd} 796.8n {vdd} 797n 0 859.4n 0 859.6n {vdd})
Xrstin rstin rst_drive vdd 0 sg13g2_inv_1
Xphases clkn run rstin phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb strobe vdd 0 sisbam_phases

* hold the bit high
Vbit_drive bit_drive 0 0
Xbit bit bit_drive vdd 0 sg13g2_inv_1
Xbitb bitb bit vdd 0 sg13g2_inv_1

* Input tone through 1 kOhm a side. The second pair of sources starts three
* tone periods later in antiphase, so the tone stops at the end of the input
* run's last cycle, after its last sample.
Vinp carrier_p stop_p sin({(vrefp + vrefn) / 2} 10m 4meg)
Vinn carrier_n stop_n sin({(vrefp + vrefn) / 2} -10m 4meg)
Vstop_p stop_p 0 sin(0 -10m 4meg 750n)
Vstop_n stop_n 0 sin(0 10m 4meg 750n)
Rinp carrier_p inp 1k
Rinn carrier_n inn 1k

* first resonator
Xres1 inp inn o1p o1n refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pbias nbias pdb vdd 0 sisbam_res1

* wire estimates between the resonators
Cw_o1p o1p 0 15f
Cw_o1n o1n 0 15f

* The second resonator's sampling network, device for device as in
* sisbam_res2, loads o1p and o1n in its place. Its two summing nodes are
* joined into one net (sum2), because in the block each sits at the
* op-amp's virtual ground, which takes the differential charge of every
* phi2 transfer. Left apart, they would hold that charge and load o1p and
* o1n unlike the block.

* track the first resonator in phi1
XMtrack2_np plate2p phi1 o1p 0 sg13_lv_nmos w=4u l=0.5u
XMtrack2_pp plate2p phi1b o1p vdd sg13_lv_pmos w=12u l=0.5u ng=2
XMtrack2_nn plate2n phi1 o1n 0 sg13_lv_nmos w=4u l=0.5u
XMtrack2_pn plate2n phi1b o1n vdd sg13_lv_pmos w=12u l=0.5u ng=2

* join the input plates in phi2
XMjoin2_n plate2p phi2 plate2n 0 sg13_lv_nmos w=2u l=0.5u
XMjoin2_p plate2p phi2b plate2n vdd sg13_lv_pmos w=6u l=0.5u

* input capacitors, 2 units of 0.125 pF
XCsample2_p1 inner2p plate2p cap_cmim w=9.08u l=9.08u
XCsample2_p2 inner2p plate2p cap_cmim w=9.08u l=9.08u
XCsample2_n1 inner2n plate2n cap_cmim w=9.08u l=9.08u
XCsample2_n2 inner2n plate2n cap_cmim w=9.08u l=9.08u

* inner plates, opened on the advanced phases
XMinner2_refp inner2p phi1a refn 0 sg13_lv_nmos w=2u l=0.13u
XMinner2_refn inner2n phi1a refn 0 sg13_lv_nmos w=2u l=0.13u
XMinner2_sump transfer2p phi2a sum2 0 sg13_lv_nmos w=4u l=0.13u
XMinner2_sumn transfer2n phi2a sum2 0 sg13_lv_nmos w=4u l=0.13u

* keep the inner plates on VREFN in reset
XMrun2_p inner2p rstb transfer2p 0 sg13_lv_nmos w=4u l=0.13u
XMrun2_n inner2n rstb transfer2n 0 sg13_lv_nmos w=4u l=0.13u
XMhold2_p inner2p rst refn 0 sg13_lv_nmos w=1u l=0.13u
XMhold2_n inner2n rst refn 0 sg13_lv_nmos w=1u l=0.13u
XMreset2_sump sum2 rst refn 0 sg13_lv_nmos w=4u l=0.13u
XMreset2_sumn sum2 rst refn 0 sg13_lv_nmos w=4u l=0.13u

* wire estimates of the sampling network
Cwire2_sump sum2 0 3f
Cwire2_sumn sum2 0 3f
Cwire2_platep plate2p 0 3f
Cwire2_platen plate2n 0 3f

* reltol 1e-3 and trtol 20 keep 60 runs inside the CI time, because the
* steps crowd around the phase edges and TMAX barely counts. 1 GOhm from
* every node to ground lets the reset operating point converge at
* slow_cold, which one mismatch sample missed with 1 TOhm. Its 1 ms time
* constant on the storage capacitors is far beyond the 2 us run.
.option method=gear reltol=1e-3 trtol=20 rshunt=1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(clk) v(rst) v(o1p) v(o1n) v(carrier_p) v(carrier_n) v(vdd)
tran 0.1n 2.0025u 0 2n
wrdata psrr.txt v(clk) v(rst) v(o1p) v(o1n) v(carrier_p) v(carrier_n) v(vdd)
rusage time totiter tranpoints
.endc
.end
