* Sisbam second resonator

.subckt sisbam_res2 inp inn outp outn refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pbias nbias pdb vdd vss

* op-amp, sump feeds back to outp
Xopamp sumn sump outp outn cmfb cmfb refp refn pbias nbias phi1 phi1b phi2 phi2b rst pdb vdd vss sisbam_opamp

* sampling, storage, reset and their wires
Xnetwork inp inn outp outn sump sumn refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pdb vdd vss sisbam_res2_network
.ends sisbam_res2
