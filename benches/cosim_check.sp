Encoder d_cosim check: five codes through the bridges

.param vddl=1.2
.include $ROOT/benches/encoder_cosim.inc

* STIMULUS
* Samples change at the DCLK falling edges 4, 8, 12 and 16 ns and are
* x = 10.5, 50.5, 70 (over), -5 (under) and 33.5 (inside K).
.param lo=0 hi={vddl}
Vpat_a pat_a 0 PWL(0 {lo} 4n {lo} 4.03n {hi} 8n {hi} 8.03n {lo} 12n {lo} 12.03n {hi} 16n {hi} 16.03n {lo})
Vpat_b pat_b 0 PWL(0 {lo} 4n {lo} 4.03n {hi} 16n {hi} 16.03n {lo})
Vpat_c pat_c 0 PWL(0 {lo} 4n {lo} 4.03n {hi})
Vpat_d pat_d 0 PWL(0 {lo} 8n {lo} 8.03n {hi})
Vpat_e pat_e 0 PWL(0 {hi} 4n {hi} 4.03n {lo} 8n {lo} 8.03n {hi})
Vpat_z pat_z 0 PWL(0 {lo} 4n {lo} 4.03n {hi} 12n {hi} 12.03n {lo} 16n {lo} 16.03n {hi})
Vpat_k pat_k 0 PWL(0 {lo} 16n {lo} 16.03n {hi})
Vpat_ou pat_ou 0 PWL(0 {lo} 8n {lo} 8.03n {hi} 16n {hi} 16.03n {lo})
Vdclk dclk_src 0 PULSE(0 {vddl} 0.5n 30p 30p 470p 1n)
Vrst rst_src 0 PWL(0 0 1n 0 1.03n {vddl})
Vvddl vddl 0 {vddl}

R0 pat_a c0 50
R1 pat_b c1 50
R2 pat_c c2 50
R3 pat_d c3 50
R4 pat_d c4 50
R5 pat_d c5 50
R6 pat_d c6 50
R7 pat_d c7 50
R8 pat_d c8 50
R9 pat_d c9 50
R10 pat_d c10 50
R11 pat_e c11 50
R12 pat_e c12 50
R13 pat_e c13 50
R14 pat_e c14 50
R15 pat_e c15 50
Rz pat_z z 50
Rk pat_k k 50
Rou pat_ou ou 50
Rdclk dclk_src dclk 50
Rrst rst_src rst_n 50

Xenc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 z k ou dclk rst_n
+ d0 d1 d2 d3 d4 d5 ovr unr vddl 0 encoder_cosim

* READOUT
Bgray gray 0 V = (v(d0) > vddl/2) + 2*(v(d1) > vddl/2) + 4*(v(d2) > vddl/2)
+ + 8*(v(d3) > vddl/2) + 16*(v(d4) > vddl/2) + 32*(v(d5) > vddl/2)
Bflags flags 0 V = (v(ovr) > vddl/2) + 2*(v(unr) > vddl/2)

.control
* one thread a run; ngspice would start two
set num_threads=1
tran 5p 24n
meas tran gray_s0 find v(gray) at=6.5n
meas tran gray_s1 find v(gray) at=10.5n
meas tran gray_s2 find v(gray) at=14.5n
meas tran gray_s3 find v(gray) at=18.5n
meas tran gray_s4 find v(gray) at=22.5n
meas tran flags_s2 find v(flags) at=14.5n
meas tran flags_s3 find v(flags) at=18.5n
meas tran gray_before_s1 find v(gray) at=8.45n
meas tran t_s1 when v(d5)=0.6 rise=1
let s1_after_capture = t_s1 - 4.5n
print s1_after_capture
.endc
.end
