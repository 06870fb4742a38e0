* Known waveforms for the measurements of the slice read and write bench
vvdd vdd 0 {vdd}
vsa_out sa_out 0 pwl(0 0 28n {r0} 31n {r0} 38n {r1} 41n {r1} 68n {r2} 71n {r2} 78n {r3} 85n {r3})
vbl bl 0 {vdd}
vblb blb 0 pwl(0 {vdd} 26n {vdd-s0} 27n {vdd-s0} 36n {vdd-s1} 37n {vdd-s1} 66n {vdd-s2} 67n {vdd-s2} 76n {vdd-s3} 77n {vdd-s3} 85n {vdd})
