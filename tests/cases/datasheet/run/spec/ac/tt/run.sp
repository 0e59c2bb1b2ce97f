* ac testbench of the datasheet test case
.include cells.spice
.subckt glemira_biquad in out vdd vss
xint1 in mid vdd vss
+ glemira_integrator
xint2 mid out vdd vss glemira_integrator
.ends glemira_biquad
xsec in out vdd 0 glemira_biquad gq=1.848
.end
