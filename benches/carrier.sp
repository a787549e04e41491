* Sisbam carrier amplitude and wake-up, whole circuit from power-down
.include spice/sisbam.spice
.include spice/sisbam_res1.spice
.include spice/sisbam_res2.spice

* chip supply and references
Vvdd vdd 0 {vdd}
Vrefp refp_src 0 {vrefp}
Vrefn refn_src 0 {vrefn}
Rrefp refp_src refp 20
Rrefn refn_src refn 20
Crefp refp 0 20p
Crefn refn 0 20p

* bias current, removed while pd is high
Vbias_supply bias_supply 0 {vdd}
Ibias bias_supply ibias pwl(0 0 315n 0 365n {ibias})

* clock and power-down; pd falls in the middle of phi2
Vclk clk 0 pulse(0 {vdd} 18.65n 200p 200p 31.05n 62.5n)
Vpd pd 0 pwl(0 {vdd} 315n {vdd} 315.2n 0)

* -6 dBFS carrier at exactly 4 MHz through 1 kOhm a side
* The phase puts the samples at 2.5 deg, the worst from reset in the behavioural search.
Vinp carrier_p 0 sin({(vrefp + vrefn) / 2} {(vrefp - vrefn) / 4} 4meg 0 0 20.5)
Vinn carrier_n 0 sin({(vrefp + vrefn) / 2} {-(vrefp - vrefn) / 4} 4meg 0 0 20.5)
Rinp carrier_p inp 1k
Rinn carrier_n inn 1k

Xdut inp inn refp refn ibias clk pd bs ready vdd 0 sisbam
Xbs_load bs_next bs vdd 0 sg13g2_inv_1
Xready_load ready_next ready vdd 0 sg13g2_inv_1

* Add 1 TOhm from every node to ground so that the power-down operating
* point converges at slow_cold, where switches that are off leave
* capacitor-only nodes with no conductance. It adds about 1 nA in all.
* Keep the default abstol and chgtol and a 0.2 ns TMAX. Raised tolerances
* and a longer TMAX let steps on the flip-flops' small nodes grow coarse
* enough for a Newton iterate to reach NaN, which stops the run: 2 ns
* stopped it, and 0.5 ns stopped it at slow_cold 1.6 ns after the pd
* release once the first resonator's parent was drawn.
* Write 12 digits, because the run can take steps shorter than a
* picosecond late in the run, and 7 digits printed them as equal times.
.option method=gear reltol=1e-3 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(bs) v(ready) v(clk) v(pd) v(xdut.rstin) v(xdut.phi1a) v(xdut.phi2a) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.xres1.xnetwork_platep) v(xdut.xres1.xnetwork_platen) v(xdut.xres2.xnetwork.platep) v(xdut.xres2.xnetwork.platen) v(xdut.xres1.sump) v(xdut.xres1.sumn) i(vvdd) i(vrefp) i(vrefn)
tran 0.1n 14.1u 0 0.2n
wrdata carrier.txt v(bs) v(ready) v(clk) v(pd) v(xdut.rstin) v(xdut.phi1a) v(xdut.phi2a) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.xres1.xnetwork_platep) v(xdut.xres1.xnetwork_platen) v(xdut.xres2.xnetwork.platep) v(xdut.xres2.xnetwork.platen) v(xdut.xres1.sump) v(xdut.xres1.sumn) i(vvdd) i(vrefp) i(vrefn)
rusage time
.endc
.end
