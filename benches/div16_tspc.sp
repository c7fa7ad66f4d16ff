div16_tspc testbench: 2.0 GHz, with 1.6 and 2.4 GHz copies

* supplies, one per copy so the 2 GHz current is read alone
vdd2g0 vdd_2g0 0 {vdd}
vdd1g6 vdd_1g6 0 {vdd}
vdd2g4 vdd_2g4 0 {vdd}

* reset, low for 2 ns
vrst rst_src 0 pulse(0 {vdd} 2n 30p 30p 1u 2u)
rrst rst_src rstb 200

* release state code 1
vrel1 rel1 0 0
vrel2 rel2 0 0

* clocks, rising edges placed half a period from the reset release
vclk2g0 clk_src_2g0 0 pulse(0 {vdd} 250p 30p 30p 220p 500p)
rclk2g0 clk_src_2g0 clk_2g0 100
vclk1g6 clk_src_1g6 0 pulse(0 {vdd} 437.5p 30p 30p 282.5p 625p)
rclk1g6 clk_src_1g6 clk_1g6 100
vclk2g4 clk_src_2g4 0 pulse(0 {vdd} 125p 30p 30p 178.33p 416.67p)
rclk2g4 clk_src_2g4 clk_2g4 100

xdiv2g0 clk_2g0 rstb rel1 rel2 fb_2g0 vdd_2g0 0 div16_tspc
xdiv1g6 clk_1g6 rstb rel1 rel2 fb_1g6 vdd_1g6 0 div16_tspc
xdiv2g4 clk_2g4 rstb rel1 rel2 fb_2g4 vdd_2g4 0 div16_tspc

* pfd input and wire
cfb2g0 fb_2g0 0 10f
cfb1g6 fb_1g6 0 10f
cfb2g4 fb_2g4 0 10f

.tran 8p 60n 0 8p

* 2.0 GHz
.meas tran rel when v(rstb)='vdd/2' rise=1
.meas tran clk_first when v(clk_2g0)='vdd/2' rise=1
.meas tran clk_last when v(clk_2g0)='vdd/2' rise=100
.meas tran clk_period param='(clk_last-clk_first)/99'
.meas tran fb1 when v(fb_2g0)='vdd/2' rise=1
.meas tran fb2 when v(fb_2g0)='vdd/2' rise=2
.meas tran fb6 when v(fb_2g0)='vdd/2' rise=6
.meas tran fb_fall5 when v(fb_2g0)='vdd/2' fall=5
.meas tran ratio param='(fb6-fb2)/4/clk_period'
.meas tran duty_pct param='100*((fb_fall5-fb2)/((fb6-fb2)/4)-3)'
.meas tran first_edge_cycles param='floor((fb1-clk_first)/clk_period+1e-3)-floor((rel-clk_first)/clk_period+1e-3)'
.meas tran clk_to_fb_ps param='1e12*(fb6-clk_first-floor((fb6-clk_first)/clk_period)*clk_period)'
.meas tran supply_avg avg i(vdd2g0) from=20n to=52n
.meas tran supply_ma param='-1e3*supply_avg'

* 1.6 GHz
.meas tran clk_first_1g6 when v(clk_1g6)='vdd/2' rise=1
.meas tran clk_last_1g6 when v(clk_1g6)='vdd/2' rise=80
.meas tran clk_period_1g6 param='(clk_last_1g6-clk_first_1g6)/79'
.meas tran fb1_1g6 when v(fb_1g6)='vdd/2' rise=1
.meas tran fb2_1g6 when v(fb_1g6)='vdd/2' rise=2
.meas tran fb5_1g6 when v(fb_1g6)='vdd/2' rise=5
.meas tran fb_fall4_1g6 when v(fb_1g6)='vdd/2' fall=4
.meas tran ratio_1g6 param='(fb5_1g6-fb2_1g6)/3/clk_period_1g6'
.meas tran duty_pct_1g6 param='100*((fb_fall4_1g6-fb2_1g6)/((fb5_1g6-fb2_1g6)/3)-2)'
.meas tran first_edge_cycles_1g6 param='floor((fb1_1g6-clk_first_1g6)/clk_period_1g6+1e-3)-floor((rel-clk_first_1g6)/clk_period_1g6+1e-3)'

* 2.4 GHz
.meas tran clk_first_2g4 when v(clk_2g4)='vdd/2' rise=1
.meas tran clk_last_2g4 when v(clk_2g4)='vdd/2' rise=120
.meas tran clk_period_2g4 param='(clk_last_2g4-clk_first_2g4)/119'
.meas tran fb1_2g4 when v(fb_2g4)='vdd/2' rise=1
.meas tran fb2_2g4 when v(fb_2g4)='vdd/2' rise=2
.meas tran fb7_2g4 when v(fb_2g4)='vdd/2' rise=7
.meas tran fb_fall6_2g4 when v(fb_2g4)='vdd/2' fall=6
.meas tran ratio_2g4 param='(fb7_2g4-fb2_2g4)/5/clk_period_2g4'
.meas tran duty_pct_2g4 param='100*((fb_fall6_2g4-fb2_2g4)/((fb7_2g4-fb2_2g4)/5)-4)'
.meas tran first_edge_cycles_2g4 param='floor((fb1_2g4-clk_first_2g4)/clk_period_2g4+1e-3)-floor((rel-clk_first_2g4)/clk_period_2g4+1e-3)'

.end
