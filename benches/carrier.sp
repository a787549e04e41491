* Sisbam carrier amplitude, whole circuit from reset
.include spice/sisbam.spice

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
Ibias bias_supply ibias pwl(0 0 285n 0 335n {ibias})

* clock and power-down with 200 ps edges
Vclk clk 0 pulse(0 {vdd} 18.65n 200p 200p 31.05n 62.5n)
Vpd pd 0 pwl(0 {vdd} 285n {vdd} 285.2n 0)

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
* abstol and chgtol are raised to 100 pA and 0.1 fC because the default
* floors stopped the fast_hot carrier run with a timestep too small.
.option method=gear reltol=1e-3 rshunt=1e12 abstol=1e-10 chgtol=1e-13
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(bs) v(ready) v(clk) v(xdut.o1p) v(xdut.o1n) v(xdut.rstin) i(vvdd) i(vrefp) i(vrefn) v(refp) v(refn) v(vdd)
tran 0.1n 14.4u 0 0.5n
wrdata carrier.txt v(bs) v(ready) v(clk) v(xdut.o1p) v(xdut.o1n) v(xdut.rstin) i(vvdd) i(vrefp) i(vrefn) v(refp) v(refn) v(vdd)
rusage time
.endc
.end
