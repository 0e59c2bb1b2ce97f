* The cells of bench ac
* glemira_integrator, extracted by the project
* glemira_integrator
.subckt glemira_integrator a b vdd vss
XM1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
Cw1 a vss 1.5e-15
.ends glemira_integrator
