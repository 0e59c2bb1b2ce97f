* =============================================================================
* fixture.spice: supply, reference current, filter and its loads
* =============================================================================
* The reference current is a 10 uA source with 20 MOhm of output resistance,
* fed from vddref so that idd is the filter's alone. Inputs see 2 kOhm a side;
* each output carries 0.5 pF a side. Each deck supplies vdd and vddref.

iref vddref iref dc 10u
rref vddref iref 20meg

xdut vdd 0 in_i_p in_i_n in_q_p in_q_n out_i_p out_i_n out_q_p out_q_n iref range_b vcm glemira

rsi_p si_p in_i_p 2k
rsi_n si_n in_i_n 2k
rsq_p sq_p in_q_p 2k
rsq_n sq_n in_q_n 2k

cl_i_p out_i_p 0 0.5p
cl_i_n out_i_n 0 0.5p
cl_q_p out_q_p 0 0.5p
cl_q_n out_q_n 0 0.5p
