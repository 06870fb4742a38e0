* StrongARM sense amplifier with offset trim and SR output latch
.subckt sense_amp bl blb sae trim0 trim1 trim2 trim3 trim4 sa_out vdd vss

* tail
xtail tail sae vss vss sg13_lv_nmos w=5u l=0.13u ng=4 $ a weaker tail integrates longer, which divides the trim step; at 5 um the largest step next to the code at ff is 3.85 mV over 20 samples on the drawn slice

* input pair
xinn dn bl tail vss sg13_lv_nmos w=40u l=0.13u ng=16 $ W L = 5.2 um2, the pair's own sigma near 3 mV and low Id/gm for a small step
xinp dp blb tail vss sg13_lv_nmos w=40u l=0.13u ng=16

* cross-coupled latch
xlnn outn outp dn vss sg13_lv_nmos w=16u l=0.13u ng=4 $ regenerates the output nodes, each with about 23 fF of drawn wiring
xlnp outp outn dp vss sg13_lv_nmos w=16u l=0.13u ng=4
xlpn outn outp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ restores the losing node; wider only adds output load
xlpp outp outn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* precharge and equalize while sae is low
* Both pairs are equalized as well as precharged, so the next decision starts
* from the same state whichever side won the last one.
xpreon outn sae vdd vdd sg13_lv_pmos w=1u l=0.13u $ the output node back to vdd within 1 ns at ss
xpreop outp sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xeqo outn sae outp vdd sg13_lv_pmos w=1u l=0.13u $ removes the last decision's residue between the outputs
xpredn dn sae vdd vdd sg13_lv_pmos w=1u l=0.13u $ 60 fF back to vdd within 1 ns at ss
xpredp dp sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xeqd dn sae dp vdd sg13_lv_pmos w=1u l=0.13u $ same for the integrating nodes

* offset trim on the integrating nodes
* The trim's units and the drawn wiring are the integrating capacitance; a fixed capacitor
* would cost 2.9 fJ a read for each fF on the pair.
xtrim dn dp trim0 trim1 trim2 trim3 trim4 sae vdd vss trim_array

* output buffers
* An inverter on each latch node keeps the SR latch's state off the latch, so the
* load that either node sees does not depend on the last decision.
xbon1 outnb outn vdd vdd sg13_lv_pmos w=2u l=0.13u $ skewed to trip early on the falling node
xbon2 outnb outn vss vss sg13_lv_nmos w=0.3u l=0.13u
xbop1 outpb outp vdd vdd sg13_lv_pmos w=2u l=0.13u
xbop2 outpb outp vss vss sg13_lv_nmos w=0.3u l=0.13u
xbon3 setn outnb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ skewed for the falling set input
xbon4 setn outnb vss vss sg13_lv_nmos w=1.5u l=0.13u
xbop3 resetn outpb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xbop4 resetn outpb vss vss sg13_lv_nmos w=1.5u l=0.13u

* SR latch, holds the decision while sae is low
xsp1 sa_out setn vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ drives the dout buffer and the controller input
xsp2 sa_out hold vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ keeper only
xsn1 sa_out setn sn vss sg13_lv_nmos w=1.2u l=0.13u
xsn2 sn hold vss vss sg13_lv_nmos w=1.2u l=0.13u
xrp1 hold resetn vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xrp2 hold sa_out vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xrn1 hold resetn rn vss sg13_lv_nmos w=1.2u l=0.13u
xrn2 rn sa_out vss vss sg13_lv_nmos w=1.2u l=0.13u

.ends sense_amp
