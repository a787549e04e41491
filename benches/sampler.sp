* Sisbam carrier sampler linearity on a -6 dBFS tone at 17/64 fs

* supply and references
Vvdd vdd 0 {vdd}
Vrefp refp_src 0 {vrefp}
Vrefn refn_src 0 {vrefn}
Rrefp refp_src refp 20
Rrefn refn_src refn 20
Crefp refp 0 20p
Crefn refn 0 20p
Vpdb pdb 0 {vdd}
Vrst rst 0 0
Vrstb rstb 0 {vdd}

* clock phases, 200 ps edges
Vphi1 phi1 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 29.8n 62.5n)
Vphi1b phi1b 0 pulse({vdd} 0 0.5n 0.2n 0.2n 29.8n 62.5n)
Vphi1a phi1a 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 29.3n 62.5n)
Vphi2 phi2 0 pulse(0 {vdd} 31.75n 0.2n 0.2n 29.8n 62.5n)
Vphi2b phi2b 0 pulse({vdd} 0 31.75n 0.2n 0.2n 29.8n 62.5n)
Vphi2a phi2a 0 pulse(0 {vdd} 31.75n 0.2n 0.2n 29.3n 62.5n)

* bit alternating each cycle, changing after phi1
Vbit bit 0 pulse({vdd} 0 31n 0.2n 0.2n 62.3n 125n)
Vbitb bitb 0 pulse(0 {vdd} 31n 0.2n 0.2n 62.3n 125n)

* tone of 0.15 V a side at 4.25 MHz through 1 kOhm, common mode 0.55 V
Vtone055p tone055p 0 sin(0.55 0.15 4.25meg 0 0 10)
Vtone055n tone055n 0 sin(0.55 -0.15 4.25meg 0 0 10)
Rin055p tone055p in055p 1k
Rin055n tone055n in055n 1k

* the same tone at a common mode of 0.65 V
Vtone065p tone065p 0 sin(0.65 0.15 4.25meg 0 0 10)
Vtone065n tone065n 0 sin(0.65 -0.15 4.25meg 0 0 10)
Rin065p tone065p in065p 1k
Rin065n tone065n in065n 1k

* storage switches open, outputs held at mid-reference
Vopen open 0 0
Vopenb openb 0 {vdd}
Vout out 0 {(vrefp + vrefn) / 2}

* first resonator's networks, whose sampler is under test
Xnetwork055 in055p in055n out out sum055p sum055n refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ open openb open openb open openb open openb rst rstb pdb vdd 0 sisbam_res1_network
Xnetwork065 in065p in065n out out sum065p sum065n refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ open openb open openb open openb open openb rst rstb pdb vdd 0 sisbam_res1_network

* hold the summing nodes on VREFN
Vground055p sum055p 0 {vrefn}
Vground055n sum055n 0 {vrefn}
Vground065p sum065p 0 {vrefn}
Vground065n sum065n 0 {vrefn}

* integrate the differential charge into the virtual ground on 1 pF
* The 1 TOhm gives the meters a DC path and loses 6 ppm over the run.
Fcharge055p 0 charge055 Vground055p 1
Fcharge055n charge055 0 Vground055n 1
Ccharge055 charge055 0 1p
Rcharge055 charge055 0 1T
Fcharge065p 0 charge065 Vground065p 1
Fcharge065n charge065 0 Vground065n 1
Ccharge065 charge065 0 1p
Rcharge065 charge065 0 1T

* 4 settling cycles and 65 samples, one in the middle of each phi1
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(phi1) v(charge055) v(charge065)
tran 15.625n 4312.5n 0 50p
linearize v(phi1) v(charge055) v(charge065)
wrdata sampler.txt v(phi1) v(charge055) v(charge065)
rusage time
.endc
.end
