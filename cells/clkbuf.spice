.subckt clkbuf clk ck ckb vdd vss

* input stage
xin_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the bench clock
xin_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances rise and fall

* ck driver, seven comparators and the wire
xck_n ck clk_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast edges into about 200 ff
xck_p ck clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ balances rise and fall

* ckb follows ck by one stage, which only keeps the retiming latches open a little longer
xckb_n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ seven pass gates and the wire
xckb_p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balances rise and fall

.ends clkbuf
