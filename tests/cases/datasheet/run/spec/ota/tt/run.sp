* ota testbench of the datasheet test case
.include cells.spice
.subckt glemira_biquad in out vdd vss
xint1 in mid vdd vss glemira_integrator
.ends glemira_biquad
xgc in out vdd 0 glemira_ota units=4.9
.end
