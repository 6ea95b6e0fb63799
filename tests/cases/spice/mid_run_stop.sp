* sky130_fd_sc_hd__sdfxtp_1 at fresh: SCE hold_rising rise with D high at about (1.5, 0.465) ns
* a step of the library build of 2026-12-20 that ngspice 45 stops with a timestep too small at 6 ns,
* the end of the first clock pulse's falling ramp, with a 2 ps maximum step, and runs clean at 1.9 ps
{header}.option method=gear reltol=1e-3 trtol=0.15 itl1=1000 noinit
.include "{netlist}"

* the build sent these commands through the pipe; here they run in batch mode
xdut clk d scd sce vgnd vnb vpb vpwr q sky130_fd_sc_hd__sdfxtp_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
vclk clk 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)
vscd scd 0 pwl(0 0 1 0)
vsce sce 0 pwl(0 0 1 0)
cload_q q 0 5.000000e-16
.control
alter @vclk[pwl] = [ 0.000000e+00 0 1.000000e-10 0 2.600000e-09 1.8 3.500000e-09 1.8 6.000000e-09 0 6.900000e-09 0 9.400000e-09 1.8 ]
alter @vsce[pwl] = [ 0.000000e+00 1.8 4.625000e-09 1.8 5.400000e-09 0 1.090000e-08 0 1.167500e-08 1.8 ]
alter @vd[pwl] = [ 0.000000e+00 1.8 2.435000e-08 1.8 ]
alter @vscd[pwl] = [ 0.000000e+00 0 2.435000e-08 0 ]
tran 6.087500e-12 {stop:.6e} 0 {step:.6e}
quit
.endc
.end
