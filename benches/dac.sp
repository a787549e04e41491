* Sisbam DAC plate edges on both resonators' loads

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

* carrier held at its highest level, 0.8 V, through 1 kOhm a side
Vinp carrier_p 0 {(vrefp + vrefn) / 2 + 0.2}
Vinn carrier_n 0 {(vrefp + vrefn) / 2 + 0.2}
Rinp carrier_p inp 1k
Rinn carrier_n inn 1k

* first resonator's DAC on its sampling network, summing nodes on VREFN
Xsampler inp inn plate1p plate1n sump sumn refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ rst rstb pdb vdd 0 sisbam_sampler
Vsump sump 0 {vrefn}
Vsumn sumn 0 {vrefn}

* second resonator's DAC on its 0.125 pF capacitors, joined in phi1
Xdac2 dac2p dac2n refp refn bit bitb phi2 phi2b vdd 0 sisbam_dac
XCdac2_p inner2 dac2p cap_cmim w=9.08u l=9.08u
XCdac2_n inner2 dac2n cap_cmim w=9.08u l=9.08u
XMjoin2_n dac2p phi1 dac2n 0 sg13_lv_nmos w=1u l=0.5u
XMjoin2_p dac2p phi1b dac2n vdd sg13_lv_pmos w=3u l=0.5u
Vinner2 inner2 0 {vrefn}


* time from phi2 at VDD/2 to 90 % of each plate's step, both bits
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(phi2) v(plate1p) v(plate1n) v(dac2p) v(dac2n)
tran 0.1n 260n 0 20p
meas tran supply find v(vdd) at=1n
let half = supply / 2

meas tran phi2_on_3 when v(phi2)=$&half rise=3
meas tran phi2_off_3 when v(phi2)=$&half fall=3
let phi2_end_3 = phi2_off_3 - 2e-9
meas tran phi2_on_4 when v(phi2)=$&half rise=4
meas tran phi2_off_4 when v(phi2)=$&half fall=4
let phi2_end_4 = phi2_off_4 - 2e-9

meas tran start_plate1p_3 find v(plate1p) at=$&phi2_on_3
meas tran final_plate1p_3 find v(plate1p) at=$&phi2_end_3
let target_plate1p_3 = start_plate1p_3 + 0.9 * (final_plate1p_3 - start_plate1p_3)
meas tran reach_plate1p_3 when v(plate1p)=$&target_plate1p_3 td=$&phi2_on_3
let edge_plate1p_3 = (reach_plate1p_3 - phi2_on_3) * 1e9
meas tran start_plate1n_3 find v(plate1n) at=$&phi2_on_3
meas tran final_plate1n_3 find v(plate1n) at=$&phi2_end_3
let target_plate1n_3 = start_plate1n_3 + 0.9 * (final_plate1n_3 - start_plate1n_3)
meas tran reach_plate1n_3 when v(plate1n)=$&target_plate1n_3 td=$&phi2_on_3
let edge_plate1n_3 = (reach_plate1n_3 - phi2_on_3) * 1e9
meas tran start_dac2p_3 find v(dac2p) at=$&phi2_on_3
meas tran final_dac2p_3 find v(dac2p) at=$&phi2_end_3
let target_dac2p_3 = start_dac2p_3 + 0.9 * (final_dac2p_3 - start_dac2p_3)
meas tran reach_dac2p_3 when v(dac2p)=$&target_dac2p_3 td=$&phi2_on_3
let edge_dac2p_3 = (reach_dac2p_3 - phi2_on_3) * 1e9
meas tran start_dac2n_3 find v(dac2n) at=$&phi2_on_3
meas tran final_dac2n_3 find v(dac2n) at=$&phi2_end_3
let target_dac2n_3 = start_dac2n_3 + 0.9 * (final_dac2n_3 - start_dac2n_3)
meas tran reach_dac2n_3 when v(dac2n)=$&target_dac2n_3 td=$&phi2_on_3
let edge_dac2n_3 = (reach_dac2n_3 - phi2_on_3) * 1e9

meas tran start_plate1p_4 find v(plate1p) at=$&phi2_on_4
meas tran final_plate1p_4 find v(plate1p) at=$&phi2_end_4
let target_plate1p_4 = start_plate1p_4 + 0.9 * (final_plate1p_4 - start_plate1p_4)
meas tran reach_plate1p_4 when v(plate1p)=$&target_plate1p_4 td=$&phi2_on_4
let edge_plate1p_4 = (reach_plate1p_4 - phi2_on_4) * 1e9
meas tran start_plate1n_4 find v(plate1n) at=$&phi2_on_4
meas tran final_plate1n_4 find v(plate1n) at=$&phi2_end_4
let target_plate1n_4 = start_plate1n_4 + 0.9 * (final_plate1n_4 - start_plate1n_4)
meas tran reach_plate1n_4 when v(plate1n)=$&target_plate1n_4 td=$&phi2_on_4
let edge_plate1n_4 = (reach_plate1n_4 - phi2_on_4) * 1e9
meas tran start_dac2p_4 find v(dac2p) at=$&phi2_on_4
meas tran final_dac2p_4 find v(dac2p) at=$&phi2_end_4
let target_dac2p_4 = start_dac2p_4 + 0.9 * (final_dac2p_4 - start_dac2p_4)
meas tran reach_dac2p_4 when v(dac2p)=$&target_dac2p_4 td=$&phi2_on_4
let edge_dac2p_4 = (reach_dac2p_4 - phi2_on_4) * 1e9
meas tran start_dac2n_4 find v(dac2n) at=$&phi2_on_4
meas tran final_dac2n_4 find v(dac2n) at=$&phi2_end_4
let target_dac2n_4 = start_dac2n_4 + 0.9 * (final_dac2n_4 - start_dac2n_4)
meas tran reach_dac2n_4 when v(dac2n)=$&target_dac2n_4 td=$&phi2_on_4
let edge_dac2n_4 = (reach_dac2n_4 - phi2_on_4) * 1e9

compose edges values $&edge_plate1p_3 $&edge_plate1n_3 $&edge_dac2p_3 $&edge_dac2n_3 $&edge_plate1p_4 $&edge_plate1n_4 $&edge_dac2p_4 $&edge_dac2n_4
let settling = vecmax(edges)
let fastest = vecmin(edges)
print edges
echo "plate_settling_ns = $&settling"
echo "plate_edge_min_ns = $&fastest"
rusage time
.endc
.end
