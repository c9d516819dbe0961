.subckt clkbuf clk ck ckb vdd vss

* ck, two stages
xin_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edge into the ck driver
xin_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances rise and fall
xck_n ck clk_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ seven comparator front ends and the wire
xck_p ck clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ balances rise and fall

* ckb opens the retiming latches one stage after the clock pin
xckb_n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ seven retiming latches and the wire
xckb_p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ balances rise and fall

.ends clkbuf
