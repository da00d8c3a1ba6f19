* Mirror ratio bench
* Each output is held at the reference voltage, so the figure is the ratio error at equal VDS.

vsupply vdd 0 {vdd}

* nfet mirrors sink their reference from the supply
iref_nmin vdd nmin_ref 10u
xnmin nmin_ref nmin_out1 0 nmirror_min
vmeter_nmin_1 nmin_hold1 nmin_out1 0
ehold_nmin_1 nmin_hold1 0 nmin_ref 0 1

iref_nmulti vdd nmulti_ref 20u
xnmulti nmulti_ref nmulti_out1 nmulti_out2 0 nmirror_multi
vmeter_nmulti_1 nmulti_hold1 nmulti_out1 0
ehold_nmulti_1 nmulti_hold1 0 nmulti_ref 0 1
vmeter_nmulti_2 nmulti_hold2 nmulti_out2 0
ehold_nmulti_2 nmulti_hold2 0 nmulti_ref 0 1

iref_nsink vdd nsink_ref 1u
xnsink nsink_ref nsink_out1 nsink_out2 nsink_out3 nsink_out4 0 nmirror_sink
vmeter_nsink_1 nsink_hold1 nsink_out1 0
ehold_nsink_1 nsink_hold1 0 nsink_ref 0 1
vmeter_nsink_2 nsink_hold2 nsink_out2 0
ehold_nsink_2 nsink_hold2 0 nsink_ref 0 1
vmeter_nsink_3 nsink_hold3 nsink_out3 0
ehold_nsink_3 nsink_hold3 0 nsink_ref 0 1
vmeter_nsink_4 nsink_hold4 nsink_out4 0
ehold_nsink_4 nsink_hold4 0 nsink_ref 0 1

iref_nwide vdd nwide_ref 50u
xnwide nwide_ref nwide_out1 nwide_out2 0 nmirror_wide
vmeter_nwide_1 nwide_hold1 nwide_out1 0
ehold_nwide_1 nwide_hold1 0 nwide_ref 0 1
vmeter_nwide_2 nwide_hold2 nwide_out2 0
ehold_nwide_2 nwide_hold2 0 nwide_ref 0 1

* pfet mirrors source their reference into ground
iref_pmin pmin_ref 0 5u
xpmin pmin_ref pmin_out1 vdd pmirror_min
vmeter_pmin_1 pmin_out1 pmin_hold1 0
ehold_pmin_1 pmin_hold1 0 pmin_ref 0 1

iref_pmulti pmulti_ref 0 10u
xpmulti pmulti_ref pmulti_out1 pmulti_out2 vdd pmirror_multi
vmeter_pmulti_1 pmulti_out1 pmulti_hold1 0
ehold_pmulti_1 pmulti_hold1 0 pmulti_ref 0 1
vmeter_pmulti_2 pmulti_out2 pmulti_hold2 0
ehold_pmulti_2 pmulti_hold2 0 pmulti_ref 0 1

iref_pload pload_ref 0 2u
xpload pload_ref pload_out1 pload_out2 vdd pmirror_load
vmeter_pload_1 pload_out1 pload_hold1 0
ehold_pload_1 pload_hold1 0 pload_ref 0 1
vmeter_pload_2 pload_out2 pload_hold2 0
ehold_pload_2 pload_hold2 0 pload_ref 0 1

iref_podd podd_ref 0 20u
xpodd podd_ref podd_out1 vdd pmirror_odd
vmeter_podd_1 podd_out1 podd_hold1 0
ehold_podd_1 podd_hold1 0 podd_ref 0 1

.control
op
let nmirror_min_out1_error_pct = 100 * (i(vmeter_nmin_1) / (1 * 10u) - 1)
let nmirror_multi_out1_error_pct = 100 * (i(vmeter_nmulti_1) / (1 * 20u) - 1)
let nmirror_multi_out2_error_pct = 100 * (i(vmeter_nmulti_2) / (2 * 20u) - 1)
let nmirror_sink_out1_error_pct = 100 * (i(vmeter_nsink_1) / (1 * 1u) - 1)
let nmirror_sink_out2_error_pct = 100 * (i(vmeter_nsink_2) / (1 * 1u) - 1)
let nmirror_sink_out3_error_pct = 100 * (i(vmeter_nsink_3) / (1 * 1u) - 1)
let nmirror_sink_out4_error_pct = 100 * (i(vmeter_nsink_4) / (1 * 1u) - 1)
let nmirror_wide_out1_error_pct = 100 * (i(vmeter_nwide_1) / (1 * 50u) - 1)
let nmirror_wide_out2_error_pct = 100 * (i(vmeter_nwide_2) / (4 * 50u) - 1)
let pmirror_min_out1_error_pct = 100 * (i(vmeter_pmin_1) / (1 * 5u) - 1)
let pmirror_multi_out1_error_pct = 100 * (i(vmeter_pmulti_1) / (1 * 10u) - 1)
let pmirror_multi_out2_error_pct = 100 * (i(vmeter_pmulti_2) / (2 * 10u) - 1)
let pmirror_load_out1_error_pct = 100 * (i(vmeter_pload_1) / (3 * 2u) - 1)
let pmirror_load_out2_error_pct = 100 * (i(vmeter_pload_2) / (1 * 2u) - 1)
let pmirror_odd_out1_error_pct = 100 * (i(vmeter_podd_1) / (1 * 20u) - 1)
print nmirror_min_out1_error_pct nmirror_multi_out1_error_pct nmirror_multi_out2_error_pct
print nmirror_sink_out1_error_pct nmirror_sink_out2_error_pct nmirror_sink_out3_error_pct nmirror_sink_out4_error_pct
print nmirror_wide_out1_error_pct nmirror_wide_out2_error_pct
print pmirror_min_out1_error_pct pmirror_multi_out1_error_pct pmirror_multi_out2_error_pct
print pmirror_load_out1_error_pct pmirror_load_out2_error_pct pmirror_odd_out1_error_pct
.endc
.end
