natal_ladder edge after the replica search
.include cells/replica_osc.spice
.include benches/trim_target.spice
.include benches/include/trim_circuit.inc
.include benches/include/trim_search.inc

.control
* Response at the searched code
ac dec 50 1k 20Meg
let gain_db = vdb(n3p,n3n)
wrdata trim_edge_ac.dat gain_db
.endc
.end
