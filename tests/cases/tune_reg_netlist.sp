tune_reg netlist check

* ==============================================================================
* tune_reg_netlist.sp  Reset and load of the synthesised tune_reg
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include tune_reg.spice

.param vddd = 1.2
.temp 27
.option reltol=1e-4 method=gear

* ---- supply ------------------------------------------------------------------
Vddd   vdd_d  0  {vddd}

* ---- inputs ------------------------------------------------------------------
* Rising clock edges at 10, 30, 50 and 70 ns. Reset is released at 25 ns. Load
* is high at the edges at 10 ns (in reset), 30 ns and 70 ns, and low at 50 ns.
Vclk   clk    0  pulse(0 {vddd} 9.9n 0.2n 0.2n 9.8n 20n)
Vrst   rst_n  0  pwl(0 0 25n 0 25.2n {vddd})
Vload  load   0  pwl(0 {vddd} 40n {vddd} 40.2n 0 60n 0 60.2n {vddd})
Vd0    d0     0  {vddd}
Vd1    d1     0  pwl(0 0 40n 0 40.2n {vddd})
Vd2    d2     0  0
Vd3    d3     0  pwl(0 {vddd} 40n {vddd} 40.2n 0)

Xreg   vdd_d 0 clk rst_n load d0 d1 d2 d3 code0 code1 code2 code3  tune_reg

* ---- loads -------------------------------------------------------------------
Cl0    code0  0  20f
Cl1    code1  0  20f
Cl2    code2  0  20f
Cl3    code3  0  20f

* ---- samples -----------------------------------------------------------------
* reset: in reset before any edge. reset_clocked: after an edge in reset with
* load high. loaded: 9 taken at 30 ns. held: load low at 50 ns. reloaded: 3
* taken at 70 ns.
.meas tran reset_b0          find v(code0) at=8n
.meas tran reset_b1          find v(code1) at=8n
.meas tran reset_b2          find v(code2) at=8n
.meas tran reset_b3          find v(code3) at=8n
.meas tran reset_clocked_b0  find v(code0) at=20n
.meas tran reset_clocked_b1  find v(code1) at=20n
.meas tran reset_clocked_b2  find v(code2) at=20n
.meas tran reset_clocked_b3  find v(code3) at=20n
.meas tran loaded_b0         find v(code0) at=38n
.meas tran loaded_b1         find v(code1) at=38n
.meas tran loaded_b2         find v(code2) at=38n
.meas tran loaded_b3         find v(code3) at=38n
.meas tran held_b0           find v(code0) at=58n
.meas tran held_b1           find v(code1) at=58n
.meas tran held_b2           find v(code2) at=58n
.meas tran held_b3           find v(code3) at=58n
.meas tran reloaded_b0       find v(code0) at=78n
.meas tran reloaded_b1       find v(code1) at=78n
.meas tran reloaded_b2       find v(code2) at=78n
.meas tran reloaded_b3       find v(code3) at=78n

.control
set num_threads=1
tran 20p 80n
.endc

.end
