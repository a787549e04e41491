Sisbam phase generator testbench
.option method=gear reltol=1e-4

* Supplies
vdd vdd 0 {vdd}
vddphases vddphases 0 {vdd}

* Clock pin gate as in the sequencer, 16 MHz with 200 ps edges
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 31.05n 62.5n)
vpd pd 0 pwl(0 0 842.5n 0 842.7n {vdd})
xpingate clkn clk pd vdd 0 sg13g2_nor2_1

* Sequencer outputs, each 0.3 ns after the clk edge that sets it
* run rises after cycle 2 and rstin falls after cycle 6. Both return at once
* when pd rises, as the sequencer's asynchronous reset does.
vrun run 0 pwl(0 0 135.4n 0 135.6n {vdd} 842.8n {vdd} 843n 0)
vrstin rstin 0 pwl(0 {vdd} 385.4n {vdd} 385.6n 0 842.8n 0 843n {vdd})

* Phase generator
xphases clkn run rstin phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb strobe vddphases 0 sisbam_phases

* Loads of two resonators and the comparator
cphi1 phi1 0 0.5p
cphi1b phi1b 0 0.5p
cphi2 phi2 0 0.5p
cphi2b phi2b 0 0.5p
cphi1a phi1a 0 0.3p
cphi2a phi2a 0 0.3p
csad sad 0 0.4p
csadb sadb 0 0.4p
csbd sbd 0 0.4p
csbdb sbdb 0 0.4p
csac sac 0 0.4p
csacb sacb 0 0.4p
csbc sbc 0 0.4p
csbcb sbcb 0 0.4p
crst rst 0 0.3p
crstb rstb 0 0.3p
cstrobe strobe 0 40f

.tran 0.05n 960n
.options tmax=0.2n

* Advance of phi1a and phi2a, cycles 8 and 10
.meas tran advance1_c8 trig v(phi1a) val={vdd/2} fall=1 td=515.10n targ v(phi1) val={vdd/2} fall=1 td=515.10n
.meas tran advance2_c8 trig v(phi2a) val={vdd/2} fall=1 td=546.10n targ v(phi2) val={vdd/2} fall=1 td=546.10n
.meas tran advance1_c10 trig v(phi1a) val={vdd/2} fall=1 td=640.10n targ v(phi1) val={vdd/2} fall=1 td=640.10n
.meas tran advance2_c10 trig v(phi2a) val={vdd/2} fall=1 td=671.10n targ v(phi2) val={vdd/2} fall=1 td=671.10n
.meas tran advance1_ns param='1e9*min(advance1_c8, advance1_c10)'
.meas tran advance2_ns param='1e9*min(advance2_c8, advance2_c10)'
.meas tran advance_ns param='min(advance1_ns, advance2_ns)'

* Non-overlap of phi1 and phi2
.meas tran gap12_c8 trig v(phi1) val={vdd/2} fall=1 td=515.10n targ v(phi2) val={vdd/2} rise=1 td=515.10n
.meas tran gap21_c8 trig v(phi2) val={vdd/2} fall=1 td=546.10n targ v(phi1) val={vdd/2} rise=1 td=546.10n
.meas tran gap12_c10 trig v(phi1) val={vdd/2} fall=1 td=640.10n targ v(phi2) val={vdd/2} rise=1 td=640.10n
.meas tran gap21_c10 trig v(phi2) val={vdd/2} fall=1 td=671.10n targ v(phi1) val={vdd/2} rise=1 td=671.10n
.meas tran nonoverlap_ns param='1e9*min(min(gap12_c8, gap12_c10), min(gap21_c8, gap21_c10))'

* Skew of each complement
.meas tran skew1_fall trig v(phi1) val={vdd/2} fall=1 td=515.10n targ v(phi1b) val={vdd/2} rise=1 td=515.10n
.meas tran skew1_rise trig v(phi1b) val={vdd/2} fall=1 td=508.10n targ v(phi1) val={vdd/2} rise=1 td=508.10n
.meas tran skew2_fall trig v(phi2) val={vdd/2} fall=1 td=546.10n targ v(phi2b) val={vdd/2} rise=1 td=546.10n
.meas tran skew2_rise trig v(phi2b) val={vdd/2} fall=1 td=540.10n targ v(phi2) val={vdd/2} rise=1 td=540.10n
.meas tran skew_ns param='1e9*max(max(abs(skew1_fall), abs(skew1_rise)), max(abs(skew2_fall), abs(skew2_rise)))'

* Storage phases: Ad in cycles 6 and 10, Bd 7, Ac 8, Bc 9
.meas tran gap_sad trig v(sad) val={vdd/2} fall=1 td=655.10n targ v(sbd) val={vdd/2} rise=1 td=655.10n
.meas tran gap_sbd trig v(sbd) val={vdd/2} fall=1 td=467.60n targ v(sac) val={vdd/2} rise=1 td=467.60n
.meas tran gap_sac trig v(sac) val={vdd/2} fall=1 td=530.10n targ v(sbc) val={vdd/2} rise=1 td=530.10n
.meas tran gap_sbc trig v(sbc) val={vdd/2} fall=1 td=592.60n targ v(sad) val={vdd/2} rise=1 td=592.60n
.meas tran storage_gap_ns param='1e9*min(min(gap_sad, gap_sbd), min(gap_sac, gap_sbc))'
.meas tran start_sad trig v(phi1) val={vdd/2} rise=1 td=634.10n targ v(sad) val={vdd/2} rise=1 td=634.10n
.meas tran end_sad trig v(phi2) val={vdd/2} fall=1 td=655.10n targ v(sad) val={vdd/2} fall=1 td=655.10n
.meas tran after_sad trig v(phi2a) val={vdd/2} fall=1 td=655.10n targ v(sad) val={vdd/2} fall=1 td=655.10n
.meas tran start_sbd trig v(phi1) val={vdd/2} rise=1 td=446.60n targ v(sbd) val={vdd/2} rise=1 td=446.60n
.meas tran end_sbd trig v(phi2) val={vdd/2} fall=1 td=467.60n targ v(sbd) val={vdd/2} fall=1 td=467.60n
.meas tran after_sbd trig v(phi2a) val={vdd/2} fall=1 td=467.60n targ v(sbd) val={vdd/2} fall=1 td=467.60n
.meas tran start_sac trig v(phi1) val={vdd/2} rise=1 td=509.10n targ v(sac) val={vdd/2} rise=1 td=509.10n
.meas tran end_sac trig v(phi2) val={vdd/2} fall=1 td=530.10n targ v(sac) val={vdd/2} fall=1 td=530.10n
.meas tran after_sac trig v(phi2a) val={vdd/2} fall=1 td=530.10n targ v(sac) val={vdd/2} fall=1 td=530.10n
.meas tran start_sbc trig v(phi1) val={vdd/2} rise=1 td=571.60n targ v(sbc) val={vdd/2} rise=1 td=571.60n
.meas tran end_sbc trig v(phi2) val={vdd/2} fall=1 td=592.60n targ v(sbc) val={vdd/2} fall=1 td=592.60n
.meas tran after_sbc trig v(phi2a) val={vdd/2} fall=1 td=592.60n targ v(sbc) val={vdd/2} fall=1 td=592.60n
.meas tran storage_start_ns param='1e9*max(max(start_sad, start_sbd), max(start_sac, start_sbc))'
.meas tran storage_end_ns param='1e9*max(max(end_sad, end_sbd), max(end_sac, end_sbc))'
.meas tran storage_after_phi2a_ns param='1e9*min(min(after_sad, after_sbd), min(after_sac, after_sbc))'

* Sequence Ad Bd Ac Bc from the release, one storage phase high in each phi1
.meas tran level_sad_c6 find v(sad) at=400.10n
.meas tran level_sbd_c6 find v(sbd) at=400.10n
.meas tran level_sac_c6 find v(sac) at=400.10n
.meas tran level_sbc_c6 find v(sbc) at=400.10n
.meas tran level_sad_c7 find v(sad) at=462.60n
.meas tran level_sbd_c7 find v(sbd) at=462.60n
.meas tran level_sac_c7 find v(sac) at=462.60n
.meas tran level_sbc_c7 find v(sbc) at=462.60n
.meas tran level_sad_c8 find v(sad) at=525.10n
.meas tran level_sbd_c8 find v(sbd) at=525.10n
.meas tran level_sac_c8 find v(sac) at=525.10n
.meas tran level_sbc_c8 find v(sbc) at=525.10n
.meas tran level_sad_c9 find v(sad) at=587.60n
.meas tran level_sbd_c9 find v(sbd) at=587.60n
.meas tran level_sac_c9 find v(sac) at=587.60n
.meas tran level_sbc_c9 find v(sbc) at=587.60n
.meas tran sequence_errors param='(level_sad_c6 < vdd/2) + (level_sbd_c6 > vdd/2) + (level_sac_c6 > vdd/2) + (level_sbc_c6 > vdd/2) + (level_sad_c7 > vdd/2) + (level_sbd_c7 < vdd/2) + (level_sac_c7 > vdd/2) + (level_sbc_c7 > vdd/2)'
.meas tran sequence_errors2 param='(level_sad_c8 > vdd/2) + (level_sbd_c8 > vdd/2) + (level_sac_c8 < vdd/2) + (level_sbc_c8 > vdd/2) + (level_sad_c9 > vdd/2) + (level_sbd_c9 > vdd/2) + (level_sac_c9 > vdd/2) + (level_sbc_c9 < vdd/2)'

* Reset state, both direct pairs on, before the release
.meas tran reset_sad find v(sad) at=275.10n
.meas tran reset_sbd find v(sbd) at=275.10n
.meas tran reset_sac find v(sac) at=275.10n
.meas tran reset_sbc find v(sbc) at=275.10n
.meas tran reset_rst find v(rst) at=275.10n
.meas tran reset_rstb find v(rstb) at=275.10n
.meas tran reset_errors param='(reset_sad < vdd/2) + (reset_sbd < vdd/2) + (reset_sac > vdd/2) + (reset_sbc > vdd/2) + (reset_rst < vdd/2) + (reset_rstb > vdd/2)'

* Order and reset errors together
.meas tran order_errors param='sequence_errors + sequence_errors2 + reset_errors'

* Edges, 10 to 90 %, cycle 10
.meas tran rise_phi1 trig v(phi1) val={0.1*vdd} rise=1 td=634.10n targ v(phi1) val={0.9*vdd} rise=1 td=634.10n
.meas tran fall_phi1 trig v(phi1) val={0.9*vdd} fall=1 td=640.10n targ v(phi1) val={0.1*vdd} fall=1 td=640.10n
.meas tran rise_phi1b trig v(phi1b) val={0.1*vdd} rise=1 td=640.10n targ v(phi1b) val={0.9*vdd} rise=1 td=640.10n
.meas tran fall_phi1b trig v(phi1b) val={0.9*vdd} fall=1 td=634.10n targ v(phi1b) val={0.1*vdd} fall=1 td=634.10n
.meas tran rise_phi2 trig v(phi2) val={0.1*vdd} rise=1 td=640.10n targ v(phi2) val={0.9*vdd} rise=1 td=640.10n
.meas tran fall_phi2 trig v(phi2) val={0.9*vdd} fall=1 td=671.10n targ v(phi2) val={0.1*vdd} fall=1 td=671.10n
.meas tran rise_phi2b trig v(phi2b) val={0.1*vdd} rise=1 td=671.10n targ v(phi2b) val={0.9*vdd} rise=1 td=671.10n
.meas tran fall_phi2b trig v(phi2b) val={0.9*vdd} fall=1 td=640.10n targ v(phi2b) val={0.1*vdd} fall=1 td=640.10n
.meas tran rise_phi1a trig v(phi1a) val={0.1*vdd} rise=1 td=634.10n targ v(phi1a) val={0.9*vdd} rise=1 td=634.10n
.meas tran fall_phi1a trig v(phi1a) val={0.9*vdd} fall=1 td=640.10n targ v(phi1a) val={0.1*vdd} fall=1 td=640.10n
.meas tran rise_phi2a trig v(phi2a) val={0.1*vdd} rise=1 td=640.10n targ v(phi2a) val={0.9*vdd} rise=1 td=640.10n
.meas tran fall_phi2a trig v(phi2a) val={0.9*vdd} fall=1 td=671.10n targ v(phi2a) val={0.1*vdd} fall=1 td=671.10n
.meas tran rise_sad trig v(sad) val={0.1*vdd} rise=1 td=634.10n targ v(sad) val={0.9*vdd} rise=1 td=634.10n
.meas tran fall_sad trig v(sad) val={0.9*vdd} fall=1 td=655.10n targ v(sad) val={0.1*vdd} fall=1 td=655.10n
.meas tran rise_sadb trig v(sadb) val={0.1*vdd} rise=1 td=655.10n targ v(sadb) val={0.9*vdd} rise=1 td=655.10n
.meas tran fall_sadb trig v(sadb) val={0.9*vdd} fall=1 td=634.10n targ v(sadb) val={0.1*vdd} fall=1 td=634.10n
.meas tran edge_phi_ns param='1e9*max(max(max(rise_phi1, fall_phi1), max(rise_phi1b, fall_phi1b)), max(max(rise_phi2, fall_phi2), max(rise_phi2b, fall_phi2b)))'
.meas tran edge_advanced_ns param='1e9*max(max(rise_phi1a, fall_phi1a), max(rise_phi2a, fall_phi2a))'
.meas tran edge_storage_ns param='1e9*max(max(rise_sad, fall_sad), max(rise_sadb, fall_sadb))'

* Strobe at the falling clk edge, ahead of phi2
.meas tran strobe_delay trig v(clk) val={vdd/2} fall=1 td=640.10n targ v(strobe) val={vdd/2} rise=1 td=640.10n
.meas tran strobe_lead trig v(strobe) val={vdd/2} rise=1 td=640.10n targ v(phi2) val={vdd/2} rise=1 td=640.10n
.meas tran strobe_delay_ns param='1e9*strobe_delay'
.meas tran strobe_lead_ns param='1e9*strobe_lead'

* Supply current over cycles 8 to 11, then in power-down
.meas tran phases_avg avg i(vddphases) from=510.10n to=760.10n
.meas tran phases_ua param='-1e6*phases_avg'
.meas tran phases_pd_avg avg i(vddphases) from=900n to=960n
.meas tran phases_pd_na param='-1e9*phases_pd_avg'

* Power-down state
.meas tran pd_phi1 find v(phi1) at=950n
.meas tran pd_phi1b find v(phi1b) at=950n
.meas tran pd_phi1a find v(phi1a) at=950n
.meas tran pd_phi2 find v(phi2) at=950n
.meas tran pd_phi2b find v(phi2b) at=950n
.meas tran pd_phi2a find v(phi2a) at=950n
.meas tran pd_sad find v(sad) at=950n
.meas tran pd_sadb find v(sadb) at=950n
.meas tran pd_sbd find v(sbd) at=950n
.meas tran pd_sbdb find v(sbdb) at=950n
.meas tran pd_sac find v(sac) at=950n
.meas tran pd_sacb find v(sacb) at=950n
.meas tran pd_sbc find v(sbc) at=950n
.meas tran pd_sbcb find v(sbcb) at=950n
.meas tran pd_rst find v(rst) at=950n
.meas tran pd_rstb find v(rstb) at=950n
.meas tran pd_strobe find v(strobe) at=950n
.meas tran powerdown_errors param='(pd_phi1 > vdd/2) + (pd_phi1b < vdd/2) + (pd_phi1a > vdd/2) + (pd_phi2 > vdd/2) + (pd_phi2b < vdd/2) + (pd_phi2a > vdd/2) + (pd_sad < vdd/2) + (pd_sadb > vdd/2) + (pd_sbd < vdd/2) + (pd_sbdb > vdd/2) + (pd_sac > vdd/2) + (pd_sacb < vdd/2) + (pd_sbc > vdd/2) + (pd_sbcb < vdd/2) + (pd_rst < vdd/2) + (pd_rstb > vdd/2) + (pd_strobe > vdd/2)'

.control
set num_threads=1
.endc
.save v(clk) v(phi1) v(phi1b) v(phi1a) v(phi2) v(phi2b) v(phi2a) v(sad) v(sadb) v(sbd) v(sac) v(sbc)
+ v(rst) v(rstb) v(strobe) i(vddphases)
.end
