* The cells of bench ota
* glemira_ota
.subckt glemira_ota in out vdd vss units=1
XM1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends glemira_ota
