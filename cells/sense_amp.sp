* StrongARM sense amplifier with offset trim and SR output latch
.subckt sense_amp bl blb sae trim0 trim1 trim2 trim3 trim4 sa_out vdd vss

* tail
xtail tail sae vss vss sg13_lv_nmos w=20u l=0.13u $ resolves 10 mV in 0.35 ns at ss with the trim load

* input pair
xinn dn bl tail vss sg13_lv_nmos w=18u l=0.13u $ W L = 2.3 um2 for gm/Id, wider kicks the bitlines too hard
xinp dp blb tail vss sg13_lv_nmos w=18u l=0.13u

* cross-coupled latch
xlnn outn outp dn vss sg13_lv_nmos w=28u l=0.13u $ regenerates the heavy output nodes early
xlnp outp outn dp vss sg13_lv_nmos w=28u l=0.13u
xlpn outn outp vdd vdd sg13_lv_pmos w=12u l=0.13u $ restores the winning node within the 0.35 ns at ss
xlpp outp outn vdd vdd sg13_lv_pmos w=12u l=0.13u

* precharge while sae is low
xpreon outn sae vdd vdd sg13_lv_pmos w=1u l=0.13u $ about 190 fF back to vdd well inside the low phase
xpreop outp sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xpredn dn sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ 130 fF back to vdd in under 2 ns
xpredp dp sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* integrating node capacitance
xcdn dn vss cap_cmim w=8.5u l=8.5u $ 110 fF keeps the first-stage decision through the output phase
xcdp dp vss cap_cmim w=8.5u l=8.5u

* fixed output load
xcon outn vss cap_cmim w=8.1u l=8.1u $ 100 fF dilutes one trim step to under 3 mV at ff
xcop outp vss cap_cmim w=8.1u l=8.1u

* offset trim on the output nodes
xtrim outp outn trim0 trim1 trim2 trim3 trim4 vdd vss trim_array

* output buffers
xbon1 outnb outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ small and state-independent load on the latch nodes
xbon2 outnb outn vss vss sg13_lv_nmos w=0.2u l=0.13u
xbop1 outpb outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbop2 outpb outp vss vss sg13_lv_nmos w=0.2u l=0.13u
xbon3 setn outnb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives one NAND input
xbon4 setn outnb vss vss sg13_lv_nmos w=0.4u l=0.13u
xbop3 resetn outpb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xbop4 resetn outpb vss vss sg13_lv_nmos w=0.4u l=0.13u

* SR latch, holds the decision while sae is low
* A bench op point leaves this latch at mid-rail, so sa_out is valid only after the first sae pulse.
xsp1 sa_out setn vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the dout buffer and the controller input
xsp2 sa_out hold vdd vdd sg13_lv_pmos w=1u l=0.13u
xsn1 sa_out setn sn vss sg13_lv_nmos w=1u l=0.13u
xsn2 sn hold vss vss sg13_lv_nmos w=1u l=0.13u
xrp1 hold resetn vdd vdd sg13_lv_pmos w=1u l=0.13u
xrp2 hold sa_out vdd vdd sg13_lv_pmos w=1u l=0.13u
xrn1 hold resetn rn vss sg13_lv_nmos w=1u l=0.13u
xrn2 rn sa_out vss vss sg13_lv_nmos w=1u l=0.13u

* wire load
cwout sa_out vss 2f
cwhold hold vss 1f
cwdn dn vss 2f
cwdp dp vss 2f
.ends sense_amp
