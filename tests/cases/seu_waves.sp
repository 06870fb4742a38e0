* Known waveforms for the strike bench: 30 reads, every struck cell kept unless a parameter says
vdd vdd 0 1.2
vclock clk 0 pulse(0 1.2 4.95n 100p 100p 4.9n 10n)

* wordline up from 1 ns to 5.5 ns after each edge, sae from 1.5 ns, precharge off from 0.8 to 6.5 ns
vwl0 xone.wl0 0 pwl(0 0 15.95n 0 16.05n 1.2 20.45n 1.2 20.55n 0 35.95n 0 36.05n 1.2 40.45n 1.2 40.55n 0 75.95n 0 76.05n 1.2 80.45n 1.2 80.55n 0 155.95n 0 156.05n 1.2 160.45n 1.2 160.55n 0 245.95n 0 246.05n 1.2 250.45n 1.2 250.55n 0 265.95n 0 266.05n 1.2 270.45n 1.2 270.55n 0)
vwl1 xone.wl1 0 pwl(0 0 5.95n 0 6.05n 1.2 10.45n 1.2 10.55n 0 25.95n 0 26.05n 1.2 30.45n 1.2 30.55n 0 65.95n 0 66.05n 1.2 70.45n 1.2 70.55n 0 105.95n 0 106.05n 1.2 110.45n 1.2 110.55n 0 165.95n 0 166.05n 1.2 170.45n 1.2 170.55n 0 285.95n 0 286.05n 1.2 290.45n 1.2 290.55n 0)
vwl2 xone.wl2 0 pwl(0 0 295.95n 0 296.05n 1.2 300.45n 1.2 300.55n 0)
vwl3 xone.wl3 0 pwl(0 0 255.95n 0 256.05n 1.2 260.45n 1.2 260.55n 0)
vwl4 xone.wl4 0 pwl(0 0 55.95n 0 56.05n 1.2 60.45n 1.2 60.55n 0 95.95n 0 96.05n 1.2 100.45n 1.2 100.55n 0 175.95n 0 176.05n 1.2 180.45n 1.2 180.55n 0)
vwl5 xone.wl5 0 pwl(0 0 45.95n 0 46.05n 1.2 50.45n 1.2 50.55n 0 85.95n 0 86.05n 1.2 90.45n 1.2 90.55n 0 185.95n 0 186.05n 1.2 190.45n 1.2 190.55n 0)
vwl6 xone.wl6 0 pwl(0 0 195.95n 0 196.05n 1.2 200.45n 1.2 200.55n 0)
vwl7 xone.wl7 0 pwl(0 0 205.95n 0 206.05n 1.2 210.45n 1.2 210.55n 0)
vwl8 xone.wl8 0 pwl(0 0 215.95n 0 216.05n 1.2 220.45n 1.2 220.55n 0)
vwl9 xone.wl9 0 pwl(0 0 225.95n 0 226.05n 1.2 230.45n 1.2 230.55n 0)
vwl10 xone.wl10 0 pwl(0 0 115.95n 0 116.05n 1.2 120.45n 1.2 120.55n 0)
vwl11 xone.wl11 0 pwl(0 0 125.95n 0 126.05n 1.2 130.45n 1.2 130.55n 0)
vwl12 xone.wl12 0 pwl(0 0 135.95n 0 136.05n 1.2 140.45n 1.2 140.55n 0)
vwl13 xone.wl13 0 pwl(0 0 145.95n 0 146.05n 1.2 150.45n 1.2 150.55n 0)
vwl14 xone.wl14 0 pwl(0 0 235.95n 0 236.05n 1.2 240.45n 1.2 240.55n 0)
vwl15 xone.wl15 0 pwl(0 0 275.95n 0 276.05n 1.2 280.45n 1.2 280.55n 0)
vsae xone.sae 0 pwl(0 0 6.45n 0 6.55n 1.2 10.45n 1.2 10.55n 0 16.45n 0 16.55n 1.2 20.45n 1.2 20.55n 0 26.45n 0 26.55n 1.2 30.45n 1.2 30.55n 0 36.45n 0 36.55n 1.2 40.45n 1.2 40.55n 0 46.45n 0 46.55n 1.2 50.45n 1.2 50.55n 0 56.45n 0 56.55n 1.2 60.45n 1.2 60.55n 0 66.45n 0 66.55n 1.2 70.45n 1.2 70.55n 0 76.45n 0 76.55n 1.2 80.45n 1.2 80.55n 0 {86.45n+sae_shift8} 0 {86.55n+sae_shift8} 1.2 90.45n 1.2 90.55n 0 96.45n 0 96.55n 1.2 100.45n 1.2 100.55n 0 106.45n 0 106.55n 1.2 110.45n 1.2 110.55n 0 116.45n 0 116.55n 1.2 120.45n 1.2 120.55n 0 126.45n 0 126.55n 1.2 130.45n 1.2 130.55n 0 136.45n 0 136.55n 1.2 140.45n 1.2 140.55n 0 146.45n 0 146.55n 1.2 150.45n 1.2 150.55n 0 156.45n 0 156.55n 1.2 160.45n 1.2 160.55n 0 166.45n 0 166.55n 1.2 170.45n 1.2 170.55n 0 176.45n 0 176.55n 1.2 180.45n 1.2 180.55n 0 186.45n 0 186.55n 1.2 190.45n 1.2 190.55n 0 196.45n 0 196.55n 1.2 200.45n 1.2 200.55n 0 206.45n 0 206.55n 1.2 210.45n 1.2 210.55n 0 216.45n 0 216.55n 1.2 220.45n 1.2 220.55n 0 226.45n 0 226.55n 1.2 230.45n 1.2 230.55n 0 236.45n 0 236.55n 1.2 240.45n 1.2 240.55n 0 246.45n 0 246.55n 1.2 250.45n 1.2 250.55n 0 256.45n 0 256.55n 1.2 260.45n 1.2 260.55n 0 266.45n 0 266.55n 1.2 270.45n 1.2 270.55n 0 276.45n 0 276.55n 1.2 280.45n 1.2 280.55n 0 286.45n 0 286.55n 1.2 290.45n 1.2 290.55n 0 296.45n 0 296.55n 1.2 300.45n 1.2 300.55n 0)
vpre xone.pre_n 0 pwl(0 0 5.75n 0 5.85n 1.2 11.45n 1.2 11.55n 0 15.75n 0 15.85n 1.2 21.45n 1.2 21.55n 0 25.75n 0 25.85n 1.2 31.45n 1.2 31.55n 0 35.75n 0 35.85n 1.2 {41.45n+pre_hold3} 1.2 {41.55n+pre_hold3} 0 45.75n 0 45.85n 1.2 51.45n 1.2 51.55n 0 55.75n 0 55.85n 1.2 61.45n 1.2 61.55n 0 65.75n 0 65.85n 1.2 71.45n 1.2 71.55n 0 75.75n 0 75.85n 1.2 81.45n 1.2 81.55n 0 85.75n 0 85.85n 1.2 91.45n 1.2 91.55n 0 95.75n 0 95.85n 1.2 101.45n 1.2 101.55n 0 105.75n 0 105.85n 1.2 111.45n 1.2 111.55n 0 115.75n 0 115.85n 1.2 121.45n 1.2 121.55n 0 125.75n 0 125.85n 1.2 131.45n 1.2 131.55n 0 135.75n 0 135.85n 1.2 141.45n 1.2 141.55n 0 145.75n 0 145.85n 1.2 151.45n 1.2 151.55n 0 155.75n 0 155.85n 1.2 161.45n 1.2 161.55n 0 165.75n 0 165.85n 1.2 171.45n 1.2 171.55n 0 175.75n 0 175.85n 1.2 181.45n 1.2 181.55n 0 185.75n 0 185.85n 1.2 191.45n 1.2 191.55n 0 195.75n 0 195.85n 1.2 201.45n 1.2 201.55n 0 205.75n 0 205.85n 1.2 211.45n 1.2 211.55n 0 215.75n 0 215.85n 1.2 221.45n 1.2 221.55n 0 225.75n 0 225.85n 1.2 231.45n 1.2 231.55n 0 235.75n 0 235.85n 1.2 241.45n 1.2 241.55n 0 245.75n 0 245.85n 1.2 251.45n 1.2 251.55n 0 255.75n 0 255.85n 1.2 261.45n 1.2 261.55n 0 265.75n 0 265.85n 1.2 271.45n 1.2 271.55n 0 275.75n 0 275.85n 1.2 281.45n 1.2 281.55n 0 285.75n 0 285.85n 1.2 291.45n 1.2 291.55n 0 295.75n 0 295.85n 1.2 301.45n 1.2 301.55n 0)

* dout settles 2.5 ns after each edge; dout10 sets the output of the separating read
vdout dout 0 pwl(0 1.2 7.45n 1.2 7.55n 0 17.45n 0 17.55n 1.2 27.45n 1.2 27.55n 0 37.45n 0 37.55n 1.2 47.45n 1.2 47.55n 0 57.45n 0 57.55n 1.2 67.45n 1.2 67.55n 0 77.45n 0 77.55n 1.2 87.45n 1.2 87.55n 0 97.45n 0 97.55n 1.2 107.45n 1.2 107.55n {dout10} 117.45n {dout10} 117.55n 1.2 127.45n 1.2 127.55n 0 137.45n 0 137.55n 1.2 147.45n 1.2 147.55n 0 157.45n 0 157.55n 1.2 167.45n 1.2 167.55n 0 177.45n 0 177.55n 1.2 187.45n 1.2 187.55n 0 197.45n 0 197.55n 1.2 207.45n 1.2 207.55n 0 217.45n 0 217.55n 1.2 227.45n 1.2 227.55n 0 237.45n 0 237.55n 1.2 247.45n 1.2 247.55n 1.2 257.45n 1.2 257.55n 0 267.45n 0 267.55n 1.2 277.45n 1.2 277.55n 0 287.45n 0 287.55n 0 297.45n 0 297.55n {1.2-1.2*saddle2})

* bitlines: the low one falls to 0.6 V and the high one stays at 1.1 V around sae; the droop
* parameters lower the high one in the reads of edges 3, 6 and 7
vbl xone.bl 0 pwl(0 1.2 6n 1.2 6.4n 0.6 6.7n 0.6 11.5n 1.2 16n 1.2 16.4n 1.1 16.7n 1.1 21.5n 1.2 26n 1.2 26.4n 0.6 26.7n 0.6 31.5n 1.2 36n 1.2 36.4n {1.1-droop3} 36.7n {1.1-droop3} 41.5n 1.2 46n 1.2 46.4n 0.6 46.7n 0.6 51.5n 1.2 56n 1.2 56.4n 1.1 56.7n 1.1 61.5n 1.2 66n 1.2 66.4n 0.6 66.7n 0.6 71.5n 1.2 76n 1.2 76.4n {1.1-droop7} 76.7n {1.1-droop7} 81.5n 1.2 86n 1.2 86.4n 0.6 86.7n 0.6 91.5n 1.2 96n 1.2 96.4n 1.1 96.7n 1.1 101.5n 1.2 106n 1.2 106.4n 0.6 106.7n 0.6 111.5n 1.2 116n 1.2 116.4n 1.1 116.7n 1.1 121.5n 1.2 126n 1.2 126.4n 0.6 126.7n 0.6 131.5n 1.2 136n 1.2 136.4n 1.1 136.7n 1.1 141.5n 1.2 146n 1.2 146.4n 0.6 146.7n 0.6 151.5n 1.2 156n 1.2 156.4n 1.1 156.7n 1.1 161.5n 1.2 166n 1.2 166.4n 0.6 166.7n 0.6 171.5n 1.2 176n 1.2 176.4n 1.1 176.7n 1.1 181.5n 1.2 186n 1.2 186.4n {1.1-split18} 186.7n {1.1-split18} 191.5n 1.2 196n 1.2 196.4n 1.1 196.7n 1.1 201.5n 1.2 206n 1.2 206.4n 0.6 206.7n 0.6 211.5n 1.2 216n 1.2 216.4n 1.1 216.7n 1.1 221.5n 1.2 226n 1.2 226.4n 0.6 226.7n 0.6 231.5n 1.2 236n 1.2 236.4n 1.1 236.7n 1.1 241.5n 1.2 246n 1.2 246.4n 1.1 246.7n 1.1 251.5n 1.2 256n 1.2 256.4n 0.6 256.7n 0.6 261.5n 1.2 266n 1.2 266.4n 1.1 266.7n 1.1 271.5n 1.2 276n 1.2 276.4n 0.6 276.7n 0.6 281.5n 1.2 286n 1.2 286.4n 0.6 286.7n 0.6 291.5n 1.2 296n 1.2 296.4n 1.1 296.7n 1.1 301.5n 1.2)
vblb xone.blb 0 pwl(0 1.2 6n 1.2 6.4n 1.1 6.7n 1.1 11.5n 1.2 16n 1.2 16.4n 0.6 16.7n 0.6 21.5n 1.2 26n 1.2 26.4n 1.1 26.7n 1.1 31.5n 1.2 36n 1.2 36.4n 0.6 36.7n 0.6 41.5n 1.2 46n 1.2 46.4n 1.1 46.7n 1.1 51.5n 1.2 56n 1.2 56.4n 0.6 56.7n 0.6 61.5n 1.2 66n 1.2 66.4n {1.1-droop6} 66.7n {1.1-droop6} 71.5n 1.2 76n 1.2 76.4n 0.6 76.7n 0.6 81.5n 1.2 86n 1.2 86.4n 1.1 86.7n 1.1 91.5n 1.2 96n 1.2 96.4n 0.6 96.7n 0.6 101.5n 1.2 106n 1.2 106.4n 1.1 106.7n 1.1 111.5n 1.2 116n 1.2 116.4n 0.6 116.7n 0.6 121.5n 1.2 126n 1.2 126.4n 1.1 126.7n 1.1 131.5n 1.2 136n 1.2 136.4n 0.6 136.7n 0.6 141.5n 1.2 146n 1.2 146.4n 1.1 146.7n 1.1 151.5n 1.2 156n 1.2 156.4n 0.6 156.7n 0.6 161.5n 1.2 166n 1.2 166.4n 1.1 166.7n 1.1 171.5n 1.2 176n 1.2 176.4n 0.6 176.7n 0.6 181.5n 1.2 186n 1.2 186.4n 1.1 186.7n 1.1 191.5n 1.2 196n 1.2 196.4n 0.6 196.7n 0.6 201.5n 1.2 206n 1.2 206.4n 1.1 206.7n 1.1 211.5n 1.2 216n 1.2 216.4n 0.6 216.7n 0.6 221.5n 1.2 226n 1.2 226.4n 1.1 226.7n 1.1 231.5n 1.2 236n 1.2 236.4n 0.6 236.7n 0.6 241.5n 1.2 246n 1.2 246.4n 0.6 246.7n 0.6 251.5n 1.2 256n 1.2 256.4n 1.1 256.7n 1.1 261.5n 1.2 266n 1.2 266.4n 0.6 266.7n 0.6 271.5n 1.2 276n 1.2 276.4n 1.1 276.7n 1.1 281.5n 1.2 286n 1.2 286.4n 1.1 286.7n 1.1 291.5n 1.2 296n 1.2 296.4n 0.6 296.7n 0.6 301.5n 1.2)

* cells: even words hold 1. saddle11 leaves word 11 at q = qn = 0.05 V, flip6 turns word 6 over
* after its read-back, inner3 keeps word 3, struck on vl, and saddle2 leaves word 2, struck on vl,
* at the saddle, where its read-back on edge 29 gives 0
vc0_q xone.xcolumn.xslice.xcell0_q 0 1.2
vc0_qn xone.xcolumn.xslice.xcell0_qn 0 0
vc0_vl xone.xcolumn.xslice.xcell0_vl 0 0
vc0_vr xone.xcolumn.xslice.xcell0_vr 0 1.2
vc1_q xone.xcolumn.xslice.xcell1_q 0 0
vc1_qn xone.xcolumn.xslice.xcell1_qn 0 1.2
vc1_vl xone.xcolumn.xslice.xcell1_vl 0 1.2
vc1_vr xone.xcolumn.xslice.xcell1_vr 0 0
vc2_q xone.xcolumn.xcell2.q 0 {1.2-1.15*saddle2}
vc2_qn xone.xcolumn.xcell2.qn 0 {0.05*saddle2}
vc2_vl xone.xcolumn.xcell2.vl 0 {1.2*saddle2}
vc2_vr xone.xcolumn.xcell2.vr 0 1.2
vc3_q xone.xcolumn.xcell3.q 0 {1.2-1.2*inner3}
vc3_qn xone.xcolumn.xcell3.qn 0 {1.2*inner3}
vc3_vl xone.xcolumn.xcell3.vl 0 {1.2*inner3}
vc3_vr xone.xcolumn.xcell3.vr 0 {1.2-1.2*inner3}
vc4_q xone.xcolumn.xcell4.q 0 1.2
vc4_qn xone.xcolumn.xcell4.qn 0 0
vc4_vl xone.xcolumn.xcell4.vl 0 0
vc4_vr xone.xcolumn.xcell4.vr 0 1.2
vc5_q xone.xcolumn.xcell5.q 0 0
vc5_qn xone.xcolumn.xcell5.qn 0 1.2
vc5_vl xone.xcolumn.xcell5.vl 0 1.2
vc5_vr xone.xcolumn.xcell5.vr 0 0
vc6_q xone.xcolumn.xcell6.q 0 pwl(0 1.2 200n 1.2 {200n+1n} {1.2-1.2*flip6})
vc6_qn xone.xcolumn.xcell6.qn 0 pwl(0 0 200n 0 {200n+1n} {1.2*flip6})
vc6_vl xone.xcolumn.xcell6.vl 0 pwl(0 0 200n 0 {200n+1n} {1.2*flip6})
vc6_vr xone.xcolumn.xcell6.vr 0 pwl(0 1.2 200n 1.2 {200n+1n} {1.2-1.2*flip6})
vc7_q xone.xcolumn.xcell7.q 0 0
vc7_qn xone.xcolumn.xcell7.qn 0 1.2
vc7_vl xone.xcolumn.xcell7.vl 0 1.2
vc7_vr xone.xcolumn.xcell7.vr 0 0
vc8_q xone.xcolumn.xcell8.q 0 1.2
vc8_qn xone.xcolumn.xcell8.qn 0 0
vc8_vl xone.xcolumn.xcell8.vl 0 0
vc8_vr xone.xcolumn.xcell8.vr 0 1.2
vc9_q xone.xcolumn.xcell9.q 0 0
vc9_qn xone.xcolumn.xcell9.qn 0 1.2
vc9_vl xone.xcolumn.xcell9.vl 0 1.2
vc9_vr xone.xcolumn.xcell9.vr 0 0
vc10_q xone.xcolumn.xcell10.q 0 1.2
vc10_qn xone.xcolumn.xcell10.qn 0 0
vc10_vl xone.xcolumn.xcell10.vl 0 0
vc10_vr xone.xcolumn.xcell10.vr 0 1.2
vc11_q xone.xcolumn.xcell11.q 0 {0.05*saddle11}
vc11_qn xone.xcolumn.xcell11.qn 0 {1.2-1.15*saddle11}
vc11_vl xone.xcolumn.xcell11.vl 0 1.2
vc11_vr xone.xcolumn.xcell11.vr 0 {1.2*saddle11}
vc12_q xone.xcolumn.xcell12.q 0 1.2
vc12_qn xone.xcolumn.xcell12.qn 0 0
vc12_vl xone.xcolumn.xcell12.vl 0 0
vc12_vr xone.xcolumn.xcell12.vr 0 1.2
vc13_q xone.xcolumn.xcell13.q 0 0
vc13_qn xone.xcolumn.xcell13.qn 0 1.2
vc13_vl xone.xcolumn.xcell13.vl 0 1.2
vc13_vr xone.xcolumn.xcell13.vr 0 0
vc14_q xone.xcolumn.xcell14.q 0 1.2
vc14_qn xone.xcolumn.xcell14.qn 0 0
vc14_vl xone.xcolumn.xcell14.vl 0 0
vc14_vr xone.xcolumn.xcell14.vr 0 1.2
vc15_q xone.xcolumn.xcell15.q 0 0
vc15_qn xone.xcolumn.xcell15.qn 0 1.2
vc15_vl xone.xcolumn.xcell15.vl 0 1.2
vc15_vr xone.xcolumn.xcell15.vr 0 0

.param t_window2=1 t_window3=1 t_window4=1 t_window5=1 t_window6=1 t_window7=1 t_window8=1 t_window9=1
