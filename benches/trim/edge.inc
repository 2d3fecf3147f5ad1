* Response at the searched code
.control
set wr_vecnames
set wr_singlescale
save v(n3p) v(n3n)
ac dec 50 1k 20Meg
let gain_db = vdb(n3p,n3n)
wrdata trim_edge_ac.dat gain_db
.endc
