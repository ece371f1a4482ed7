parallel rlc node with the outputs of the vdd_core bench
* 0.2 nH and 3.6 pF resonate at 5.931 GHz with 7.454 ohm, so 447.2 ohm gives Q 60 and 29.81 ohm Q 4
.param step_ns=1 step_ma=1 edge_ps=20 stop_ns=14
.csparam step_ns={step_ns}
.csparam step_ma={step_ma}
.csparam edge_ps={edge_ps}
.csparam stop_ns={stop_ns}
.param rnode=447.2136

iinj 0 node dc 0 ac 1 pulse(0 {step_ma*1e-3} {step_ns*1e-9} {edge_ps*1e-12} {edge_ps*1e-12} 1 2)
lnode node 0 0.2n
cnode node 0 3.6p
rnode node 0 {rnode}

.control
set num_threads=1
set numdgt=15
print step_ns step_ma edge_ps stop_ns > stimulus.txt

ac dec 6000 0.1e9 30e9
wrdata z_hg.txt v(node)
let stop = stop_ns*1e-9
tran 2p $&stop 0 2p
wrdata step_hg.txt v(node)

alterparam rnode=29.8142
reset
ac dec 6000 0.1e9 30e9
wrdata z_lg.txt v(node)
.endc
.end
