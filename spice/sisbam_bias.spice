* Sisbam bias

.subckt sisbam_bias ibias pbias nbias pd pdb vdd vss

* Input diode and PMOS reference
XMinput ibias ibias vss vss sg13_lv_nmos w=2u l=1u            ; carries ibias, long for matching
XMmirror pbias ibias vss vss sg13_lv_nmos w=2u l=1u           ; copies ibias into the PMOS diode, high by its larger VDS
XMpdiode pbias pbias vdd vdd sg13_lv_pmos w=6u l=0.5u         ; one finger of each op-amp tail, 10.9 uA at typical, 10.2 uA at slow_cold
Cwirepbias pbias vss 30f                                      ; wire estimate, runs to both op-amps

* NMOS reference
XMncopy nbias pbias vdd vdd sg13_lv_pmos w=6u l=0.5u          ; copy of the PMOS reference
XMndiode nbias nbias vss vss sg13_lv_nmos w=2u l=1u
Cwirenbias nbias vss 30f                                      ; wire estimate, runs to both op-amps

* Park every gate in power-down
XMparkp pbias pdb vdd vdd sg13_lv_pmos w=1u l=0.3u
XMparkn nbias pd vss vss sg13_lv_nmos w=1u l=0.13u
XMparkinput ibias pd vss vss sg13_lv_nmos w=1u l=0.13u
.ends sisbam_bias
