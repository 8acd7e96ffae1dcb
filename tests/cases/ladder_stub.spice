* Ladder stand-in for the ladder testbench's own test: three plain resistors,
* with the taps at n8 and n1 where the testbench reads them. The values are
* set by the test.
.subckt schwa_ladder vdd vss out inn inp sin vcm tap4 tap3 tap2 tap1 tap0 cal follow
Rtop out n8 {r_top}
Rmiddle n8 n1 {r_middle}
Rfoot n1 vcm {r_foot}
Rinn inn vcm 1meg
Rinp inp vcm 1meg
.ends
