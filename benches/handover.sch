v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Handover testbench} 0 -520 0 0 0.5 0.5 {}
T {Full 30 ms frames of the tile with the real ramp. Each reset takes a slow dummy reference and then the three slow OUT2 references, and t_int after the release VCOMP freezes every pixel, slowly for its first 30 mV, while VTS holds the handover level and then returns to Vmax before the reads. The control block takes the dark current, sweeps PD through VRST for the OUT1 transfer, times each pixel's well under 0.7 pA, sets each pixel's points from its own well and runs the frames with fine steps around every trip and reference crossing. The row parameter frames sets one or two frames.} 0 -460 0 0 0.3 0.3 {}
N 0 -250 0 -230 {lab=vdd}
N 0 -170 0 -150 {lab=0}
N 200 -250 200 -230 {lab=vrst_rail}
N 200 -170 200 -150 {lab=0}
N 400 -250 400 -230 {lab=rst_frame}
N 400 -170 400 -150 {lab=0}
N 600 -250 600 -230 {lab=rst_b_frame}
N 600 -170 600 -150 {lab=0}
N 800 -250 800 -230 {lab=vcomp}
N 800 -170 800 -150 {lab=0}
N 1000 -250 1000 -230 {lab=sel0_frame}
N 1000 -170 1000 -150 {lab=0}
N 1200 -250 1200 -230 {lab=sel1_frame}
N 1200 -170 1200 -150 {lab=0}
N 1400 -250 1400 -230 {lab=vts_level}
N 1400 -170 1400 -150 {lab=0}
N 1600 -250 1600 -230 {lab=ramp_weight}
N 1600 -170 1600 -150 {lab=0}
N 1800 -250 1800 -230 {lab=vrst}
N 1800 -170 1800 -150 {lab=vrst_rail}
N 2000 -250 2000 -230 {lab=rst}
N 2000 -170 2000 -150 {lab=rst_frame}
N 2200 -250 2200 -230 {lab=rst_b}
N 2200 -170 2200 -150 {lab=rst_b_frame}
N 2400 -250 2400 -230 {lab=sel0}
N 2400 -170 2400 -150 {lab=sel0_frame}
N 2600 -250 2600 -230 {lab=sel1}
N 2600 -170 2600 -150 {lab=sel1_frame}
N 2800 -250 2800 -230 {lab=out1_0}
N 2800 -170 2800 -150 {lab=0}
N 2960 -250 2960 -230 {lab=out2_0}
N 2960 -170 2960 -150 {lab=0}
N 3120 -250 3120 -230 {lab=out1_1}
N 3120 -170 3120 -150 {lab=0}
N 3280 -250 3280 -230 {lab=out2_1}
N 3280 -170 3280 -150 {lab=0}
N 200 80 200 100 {lab=vdd}
N 200 300 200 320 {lab=0}
N 60 140 100 140 {lab=vrst}
N 60 160 100 160 {lab=rst}
N 60 180 100 180 {lab=rst_b}
N 60 200 100 200 {lab=sel0}
N 60 220 100 220 {lab=sel1}
N 60 240 100 240 {lab=vcomp}
N 60 260 100 260 {lab=vts}
N 300 170 340 170 {lab=out1_0}
N 300 190 340 190 {lab=out2_0}
N 300 210 340 210 {lab=out1_1}
N 300 230 340 230 {lab=out2_1}
C {vsource.sym} 0 -200 0 0 {name=vsupply value="\{vdd\}"}
C {lab_pin.sym} 0 -250 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -150 3 0 {name=l2 lab=0}
C {vsource.sym} 200 -200 0 0 {name=vreset_rail value="\{v_rail\}"}
C {lab_pin.sym} 200 -250 1 0 {name=l3 lab=vrst_rail}
C {lab_pin.sym} 200 -150 3 0 {name=l4 lab=0}
C {vsource.sym} 400 -200 0 0 {name=vreset value="pwl(0 \{vdd\} \{t_reset\} \{vdd\} \{t_reset+20n\} \{v_antibloom\} \{t_frame\} \{v_antibloom\} \{t_frame+20n\} \{vdd\} \{t_frame+t_reset\} \{vdd\} \{t_frame+t_reset+20n\} \{v_antibloom\})"}
C {lab_pin.sym} 400 -250 1 0 {name=l5 lab=rst_frame}
C {lab_pin.sym} 400 -150 3 0 {name=l6 lab=0}
C {vsource.sym} 600 -200 0 0 {name=vreset_b value="pwl(0 0 \{t_reset\} 0 \{t_reset+20n\} \{vdd\} \{t_frame\} \{vdd\} \{t_frame+20n\} 0 \{t_frame+t_reset\} 0 \{t_frame+t_reset+20n\} \{vdd\})"}
C {lab_pin.sym} 600 -250 1 0 {name=l7 lab=rst_b_frame}
C {lab_pin.sym} 600 -150 3 0 {name=l8 lab=0}
C {vsource.sym} 800 -200 0 0 {name=vthreshold value="pwl(0 \{v_threshold\} \{10u\} \{v_threshold\} \{10u+20n\} \{v_rail-span\} \{10u+t_ramp\} \{v_rail+span\} \{10u+t_ramp+20n\} \{vdd\} \{10u+t_ramp+t_back\} \{vdd\} \{10u+t_ramp+t_back+20n\} \{v_threshold\} \{10u+t_cycle\} \{v_threshold\} \{10u+t_cycle+20n\} \{v_rail-span\} \{10u+t_cycle+t_ramp\} \{v_rail+span\} \{10u+t_cycle+t_ramp+20n\} \{vdd\} \{10u+t_cycle+t_ramp+t_back\} \{vdd\} \{10u+t_cycle+t_ramp+t_back+20n\} \{v_threshold\} \{10u+2*t_cycle\} \{v_threshold\} \{10u+2*t_cycle+20n\} \{v_rail-span\} \{10u+2*t_cycle+t_ramp\} \{v_rail+span\} \{10u+2*t_cycle+t_ramp+20n\} \{vdd\} \{10u+2*t_cycle+t_ramp+t_back\} \{vdd\} \{10u+2*t_cycle+t_ramp+t_back+20n\} \{v_threshold\} \{10u+3*t_cycle\} \{v_threshold\} \{10u+3*t_cycle+20n\} \{v_rail-span\} \{10u+3*t_cycle+t_ramp\} \{v_rail+span\} \{10u+3*t_cycle+t_ramp+20n\} \{vdd\} \{10u+3*t_cycle+t_ramp+t_back\} \{vdd\} \{10u+3*t_cycle+t_ramp+t_back+20n\} \{v_threshold\} \{t_freeze\} \{v_threshold\} \{t_freeze+span/edge_rate\} \{v_threshold+span\} \{t_freeze+span/edge_rate+20n\} \{vdd\} \{t_frame\} \{vdd\} \{t_frame+20n\} \{v_threshold\} \{t_frame+10u\} \{v_threshold\} \{t_frame+10u+20n\} \{v_rail-span\} \{t_frame+10u+t_ramp\} \{v_rail+span\} \{t_frame+10u+t_ramp+20n\} \{vdd\} \{t_frame+10u+t_ramp+t_back\} \{vdd\} \{t_frame+10u+t_ramp+t_back+20n\} \{v_threshold\} \{t_frame+10u+t_cycle\} \{v_threshold\} \{t_frame+10u+t_cycle+20n\} \{v_rail-span\} \{t_frame+10u+t_cycle+t_ramp\} \{v_rail+span\} \{t_frame+10u+t_cycle+t_ramp+20n\} \{vdd\} \{t_frame+10u+t_cycle+t_ramp+t_back\} \{vdd\} \{t_frame+10u+t_cycle+t_ramp+t_back+20n\} \{v_threshold\} \{t_frame+10u+2*t_cycle\} \{v_threshold\} \{t_frame+10u+2*t_cycle+20n\} \{v_rail-span\} \{t_frame+10u+2*t_cycle+t_ramp\} \{v_rail+span\} \{t_frame+10u+2*t_cycle+t_ramp+20n\} \{vdd\} \{t_frame+10u+2*t_cycle+t_ramp+t_back\} \{vdd\} \{t_frame+10u+2*t_cycle+t_ramp+t_back+20n\} \{v_threshold\} \{t_frame+10u+3*t_cycle\} \{v_threshold\} \{t_frame+10u+3*t_cycle+20n\} \{v_rail-span\} \{t_frame+10u+3*t_cycle+t_ramp\} \{v_rail+span\} \{t_frame+10u+3*t_cycle+t_ramp+20n\} \{vdd\} \{t_frame+10u+3*t_cycle+t_ramp+t_back\} \{vdd\} \{t_frame+10u+3*t_cycle+t_ramp+t_back+20n\} \{v_threshold\} \{t_frame+t_freeze\} \{v_threshold\} \{t_frame+t_freeze+span/edge_rate\} \{v_threshold+span\} \{t_frame+t_freeze+span/edge_rate+20n\} \{vdd\})"}
C {lab_pin.sym} 800 -250 1 0 {name=l9 lab=vcomp}
C {lab_pin.sym} 800 -150 3 0 {name=l10 lab=0}
C {vsource.sym} 1000 -200 0 0 {name=vselect0 value="pwl(0 0 \{10u+t_ramp+t_ref_read+t_select-t_select\} 0 \{10u+t_ramp+t_ref_read+t_select-t_select+20n\} \{vdd\} \{10u+t_ramp+t_ref_read+t_select\} \{vdd\} \{10u+t_ramp+t_ref_read+t_select+20n\} 0 \{10u+t_cycle+t_ramp+t_ref_read+t_select-t_select\} 0 \{10u+t_cycle+t_ramp+t_ref_read+t_select-t_select+20n\} \{vdd\} \{10u+t_cycle+t_ramp+t_ref_read+t_select\} \{vdd\} \{10u+t_cycle+t_ramp+t_ref_read+t_select+20n\} 0 \{10u+2*t_cycle+t_ramp+t_ref_read+t_select-t_select\} 0 \{10u+2*t_cycle+t_ramp+t_ref_read+t_select-t_select+20n\} \{vdd\} \{10u+2*t_cycle+t_ramp+t_ref_read+t_select\} \{vdd\} \{10u+2*t_cycle+t_ramp+t_ref_read+t_select+20n\} 0 \{10u+3*t_cycle+t_ramp+t_ref_read+t_select-t_select\} 0 \{10u+3*t_cycle+t_ramp+t_ref_read+t_select-t_select+20n\} \{vdd\} \{10u+3*t_cycle+t_ramp+t_ref_read+t_select\} \{vdd\} \{10u+3*t_cycle+t_ramp+t_ref_read+t_select+20n\} 0 \{t_reset+t_read-t_select\} 0 \{t_reset+t_read-t_select+20n\} \{vdd\} \{t_reset+t_read\} \{vdd\} \{t_reset+t_read+20n\} 0 \{t_reset+t_read+t_int-t_select\} 0 \{t_reset+t_read+t_int-t_select+20n\} \{vdd\} \{t_reset+t_read+t_int\} \{vdd\} \{t_reset+t_read+t_int+20n\} 0 \{t_frame+10u+t_ramp+t_ref_read+t_select-t_select\} 0 \{t_frame+10u+t_ramp+t_ref_read+t_select-t_select+20n\} \{vdd\} \{t_frame+10u+t_ramp+t_ref_read+t_select\} \{vdd\} \{t_frame+10u+t_ramp+t_ref_read+t_select+20n\} 0 \{t_frame+10u+t_cycle+t_ramp+t_ref_read+t_select-t_select\} 0 \{t_frame+10u+t_cycle+t_ramp+t_ref_read+t_select-t_select+20n\} \{vdd\} \{t_frame+10u+t_cycle+t_ramp+t_ref_read+t_select\} \{vdd\} \{t_frame+10u+t_cycle+t_ramp+t_ref_read+t_select+20n\} 0 \{t_frame+10u+2*t_cycle+t_ramp+t_ref_read+t_select-t_select\} 0 \{t_frame+10u+2*t_cycle+t_ramp+t_ref_read+t_select-t_select+20n\} \{vdd\} \{t_frame+10u+2*t_cycle+t_ramp+t_ref_read+t_select\} \{vdd\} \{t_frame+10u+2*t_cycle+t_ramp+t_ref_read+t_select+20n\} 0 \{t_frame+10u+3*t_cycle+t_ramp+t_ref_read+t_select-t_select\} 0 \{t_frame+10u+3*t_cycle+t_ramp+t_ref_read+t_select-t_select+20n\} \{vdd\} \{t_frame+10u+3*t_cycle+t_ramp+t_ref_read+t_select\} \{vdd\} \{t_frame+10u+3*t_cycle+t_ramp+t_ref_read+t_select+20n\} 0 \{t_frame+t_reset+t_read-t_select\} 0 \{t_frame+t_reset+t_read-t_select+20n\} \{vdd\} \{t_frame+t_reset+t_read\} \{vdd\} \{t_frame+t_reset+t_read+20n\} 0 \{t_frame+t_reset+t_read+t_int-t_select\} 0 \{t_frame+t_reset+t_read+t_int-t_select+20n\} \{vdd\} \{t_frame+t_reset+t_read+t_int\} \{vdd\} \{t_frame+t_reset+t_read+t_int+20n\} 0)"}
C {lab_pin.sym} 1000 -250 1 0 {name=l11 lab=sel0_frame}
C {lab_pin.sym} 1000 -150 3 0 {name=l12 lab=0}
C {vsource.sym} 1200 -200 0 0 {name=vselect1 value="pwl(0 0 \{10u+t_ramp+t_ref_read+t_select+t_row-t_select\} 0 \{10u+t_ramp+t_ref_read+t_select+t_row-t_select+20n\} \{vdd\} \{10u+t_ramp+t_ref_read+t_select+t_row\} \{vdd\} \{10u+t_ramp+t_ref_read+t_select+t_row+20n\} 0 \{10u+t_cycle+t_ramp+t_ref_read+t_select+t_row-t_select\} 0 \{10u+t_cycle+t_ramp+t_ref_read+t_select+t_row-t_select+20n\} \{vdd\} \{10u+t_cycle+t_ramp+t_ref_read+t_select+t_row\} \{vdd\} \{10u+t_cycle+t_ramp+t_ref_read+t_select+t_row+20n\} 0 \{10u+2*t_cycle+t_ramp+t_ref_read+t_select+t_row-t_select\} 0 \{10u+2*t_cycle+t_ramp+t_ref_read+t_select+t_row-t_select+20n\} \{vdd\} \{10u+2*t_cycle+t_ramp+t_ref_read+t_select+t_row\} \{vdd\} \{10u+2*t_cycle+t_ramp+t_ref_read+t_select+t_row+20n\} 0 \{10u+3*t_cycle+t_ramp+t_ref_read+t_select+t_row-t_select\} 0 \{10u+3*t_cycle+t_ramp+t_ref_read+t_select+t_row-t_select+20n\} \{vdd\} \{10u+3*t_cycle+t_ramp+t_ref_read+t_select+t_row\} \{vdd\} \{10u+3*t_cycle+t_ramp+t_ref_read+t_select+t_row+20n\} 0 \{t_reset+t_read+t_row-t_select\} 0 \{t_reset+t_read+t_row-t_select+20n\} \{vdd\} \{t_reset+t_read+t_row\} \{vdd\} \{t_reset+t_read+t_row+20n\} 0 \{t_reset+t_read+t_row+t_int-t_select\} 0 \{t_reset+t_read+t_row+t_int-t_select+20n\} \{vdd\} \{t_reset+t_read+t_row+t_int\} \{vdd\} \{t_reset+t_read+t_row+t_int+20n\} 0 \{t_frame+10u+t_ramp+t_ref_read+t_select+t_row-t_select\} 0 \{t_frame+10u+t_ramp+t_ref_read+t_select+t_row-t_select+20n\} \{vdd\} \{t_frame+10u+t_ramp+t_ref_read+t_select+t_row\} \{vdd\} \{t_frame+10u+t_ramp+t_ref_read+t_select+t_row+20n\} 0 \{t_frame+10u+t_cycle+t_ramp+t_ref_read+t_select+t_row-t_select\} 0 \{t_frame+10u+t_cycle+t_ramp+t_ref_read+t_select+t_row-t_select+20n\} \{vdd\} \{t_frame+10u+t_cycle+t_ramp+t_ref_read+t_select+t_row\} \{vdd\} \{t_frame+10u+t_cycle+t_ramp+t_ref_read+t_select+t_row+20n\} 0 \{t_frame+10u+2*t_cycle+t_ramp+t_ref_read+t_select+t_row-t_select\} 0 \{t_frame+10u+2*t_cycle+t_ramp+t_ref_read+t_select+t_row-t_select+20n\} \{vdd\} \{t_frame+10u+2*t_cycle+t_ramp+t_ref_read+t_select+t_row\} \{vdd\} \{t_frame+10u+2*t_cycle+t_ramp+t_ref_read+t_select+t_row+20n\} 0 \{t_frame+10u+3*t_cycle+t_ramp+t_ref_read+t_select+t_row-t_select\} 0 \{t_frame+10u+3*t_cycle+t_ramp+t_ref_read+t_select+t_row-t_select+20n\} \{vdd\} \{t_frame+10u+3*t_cycle+t_ramp+t_ref_read+t_select+t_row\} \{vdd\} \{t_frame+10u+3*t_cycle+t_ramp+t_ref_read+t_select+t_row+20n\} 0 \{t_frame+t_reset+t_read+t_row-t_select\} 0 \{t_frame+t_reset+t_read+t_row-t_select+20n\} \{vdd\} \{t_frame+t_reset+t_read+t_row\} \{vdd\} \{t_frame+t_reset+t_read+t_row+20n\} 0 \{t_frame+t_reset+t_read+t_row+t_int-t_select\} 0 \{t_frame+t_reset+t_read+t_row+t_int-t_select+20n\} \{vdd\} \{t_frame+t_reset+t_read+t_row+t_int\} \{vdd\} \{t_frame+t_reset+t_read+t_row+t_int+20n\} 0)"}
C {lab_pin.sym} 1200 -250 1 0 {name=l13 lab=sel1_frame}
C {lab_pin.sym} 1200 -150 3 0 {name=l14 lab=0}
C {vsource.sym} 1400 -200 0 0 {name=vlevel value="pwl(0 \{v_handover\} \{10u+t_cycle+t_ramp+t_back+2u\} \{v_handover\} \{10u+t_cycle+t_ramp+t_back+2u+20n\} \{v_middle\} \{10u+2*t_cycle+t_ramp+t_back+2u\} \{v_middle\} \{10u+2*t_cycle+t_ramp+t_back+2u+20n\} \{v_max\} \{t_freeze-10u\} \{v_max\} \{t_freeze-10u+20n\} \{v_handover\} \{t_freeze+t_vts_hold\} \{v_handover\} \{t_freeze+t_vts_hold+20n\} \{v_max\} \{t_frame\} \{v_max\} \{t_frame+20n\} \{v_handover\} \{t_frame+10u+t_cycle+t_ramp+t_back+2u\} \{v_handover\} \{t_frame+10u+t_cycle+t_ramp+t_back+2u+20n\} \{v_middle\} \{t_frame+10u+2*t_cycle+t_ramp+t_back+2u\} \{v_middle\} \{t_frame+10u+2*t_cycle+t_ramp+t_back+2u+20n\} \{v_max\} \{t_frame+t_freeze-10u\} \{v_max\} \{t_frame+t_freeze-10u+20n\} \{v_handover\} \{t_frame+t_freeze+t_vts_hold\} \{v_handover\} \{t_frame+t_freeze+t_vts_hold+20n\} \{v_max\})"}
C {lab_pin.sym} 1400 -250 1 0 {name=l15 lab=vts_level}
C {lab_pin.sym} 1400 -150 3 0 {name=l16 lab=0}
C {vsource.sym} 1600 -200 0 0 {name=vweight value="pwl(0 0 \{t_reset\} 0 \{t_reset+20n\} 1 \{t_freeze\} 1 \{t_freeze+20n\} 0 \{t_frame+t_reset\} 0 \{t_frame+t_reset+20n\} 1 \{t_frame+t_freeze\} 1 \{t_frame+t_freeze+20n\} 0)"}
C {lab_pin.sym} 1600 -250 1 0 {name=l17 lab=ramp_weight}
C {lab_pin.sym} 1600 -150 3 0 {name=l18 lab=0}
C {vsource.sym} 1800 -200 0 0 {name=vreset_sweep value="pwl(0 0 1 0)"}
C {lab_pin.sym} 1800 -250 1 0 {name=l19 lab=vrst}
C {lab_pin.sym} 1800 -150 3 0 {name=l20 lab=vrst_rail}
C {vsource.sym} 2000 -200 0 0 {name=vreset_dark value="0"}
C {lab_pin.sym} 2000 -250 1 0 {name=l21 lab=rst}
C {lab_pin.sym} 2000 -150 3 0 {name=l22 lab=rst_frame}
C {vsource.sym} 2200 -200 0 0 {name=vreset_b_dark value="0"}
C {lab_pin.sym} 2200 -250 1 0 {name=l23 lab=rst_b}
C {lab_pin.sym} 2200 -150 3 0 {name=l24 lab=rst_b_frame}
C {vsource.sym} 2400 -200 0 0 {name=vselect0_hold value="pwl(0 0 1 0)"}
C {lab_pin.sym} 2400 -250 1 0 {name=l25 lab=sel0}
C {lab_pin.sym} 2400 -150 3 0 {name=l26 lab=sel0_frame}
C {vsource.sym} 2600 -200 0 0 {name=vselect1_hold value="pwl(0 0 1 0)"}
C {lab_pin.sym} 2600 -250 1 0 {name=l27 lab=sel1}
C {lab_pin.sym} 2600 -150 3 0 {name=l28 lab=sel1_frame}
C {capa.sym} 2800 -200 0 0 {name=cout1_0 value=2p}
C {lab_pin.sym} 2800 -250 1 0 {name=l29 lab=out1_0}
C {lab_pin.sym} 2800 -150 3 0 {name=l30 lab=0}
C {capa.sym} 2960 -200 0 0 {name=cout2_0 value=2p}
C {lab_pin.sym} 2960 -250 1 0 {name=l31 lab=out2_0}
C {lab_pin.sym} 2960 -150 3 0 {name=l32 lab=0}
C {capa.sym} 3120 -200 0 0 {name=cout1_1 value=2p}
C {lab_pin.sym} 3120 -250 1 0 {name=l33 lab=out1_1}
C {lab_pin.sym} 3120 -150 3 0 {name=l34 lab=0}
C {capa.sym} 3280 -200 0 0 {name=cout2_1 value=2p}
C {lab_pin.sym} 3280 -250 1 0 {name=l35 lab=out2_1}
C {lab_pin.sym} 3280 -150 3 0 {name=l36 lab=0}
C {iopin.sym} 3440 -200 0 0 {name=p1 lab=vts}
C {tile2x2.sym} 200 200 0 0 {name=xdut}
C {lab_pin.sym} 200 80 1 0 {name=l37 lab=vdd}
C {lab_pin.sym} 200 320 3 0 {name=l38 lab=0}
C {lab_pin.sym} 60 140 0 0 {name=l39 lab=vrst}
C {lab_pin.sym} 60 160 0 0 {name=l40 lab=rst}
C {lab_pin.sym} 60 180 0 0 {name=l41 lab=rst_b}
C {lab_pin.sym} 60 200 0 0 {name=l42 lab=sel0}
C {lab_pin.sym} 60 220 0 0 {name=l43 lab=sel1}
C {lab_pin.sym} 60 240 0 0 {name=l44 lab=vcomp}
C {lab_pin.sym} 60 260 0 0 {name=l45 lab=vts}
C {lab_pin.sym} 340 170 0 1 {name=l46 lab=out1_0}
C {lab_pin.sym} 340 190 0 1 {name=l47 lab=out2_0}
C {lab_pin.sym} 340 210 0 1 {name=l48 lab=out1_1}
C {lab_pin.sym} 340 230 0 1 {name=l49 lab=out2_1}
C {code_shown.sym} 0 420 0 0 {name=control only_toplevel=false value=".param v_min=0.9 dv2=0.7 t_min=345u t_int=30m v_antibloom=0.6
.param i_calibration=0.7p span=30m edge_rate=40
.param t_select=30u t_row=35u t_ref_read=2u t_read=900u t_vts_hold=800u
.param t_ramp=\{2*span/edge_rate\} t_back=\{t_ref_read+t_row+t_select+5u\} t_cycle=\{t_ramp+t_back+5u\}
.param t_reset=\{20u+4*t_cycle\} t_freeze=\{t_reset+t_int\} t_frame=\{t_reset+t_read+t_row+t_int+10u\}
.param v_handover=\{v_min+dv2*t_min/t_int\} v_middle=\{v_min+10*dv2*t_min/t_int\} v_max=\{v_min+dv2\}
.param v_threshold=\{vdd-0.70\} v_rail=\{vdd-0.15\}
.param max_step=100u fine_rate=500k calibration_rate=50k calibration_step=20u trip_half=100u trip_share=3.5m trip_least=40u crossing_half=25u calibration_half=200u freeze_fine=100u
.csparam vdd=\{vdd\} frames=\{frames\} v_min=\{v_min\} dv2=\{dv2\} t_min=\{t_min\} t_int=\{t_int\} v_antibloom=\{v_antibloom\}
.csparam i_calibration=\{i_calibration\} span=\{span\} edge_rate=\{edge_rate\} t_select=\{t_select\} t_row=\{t_row\}
.csparam t_ref_read=\{t_ref_read\} t_read=\{t_read\} t_vts_hold=\{t_vts_hold\} t_ramp=\{t_ramp\} t_back=\{t_back\}
.csparam t_cycle=\{t_cycle\} t_reset=\{t_reset\} t_freeze=\{t_freeze\} t_frame=\{t_frame\} v_handover=\{v_handover\}
.csparam v_middle=\{v_middle\} v_max=\{v_max\} v_threshold=\{v_threshold\} v_rail=\{v_rail\} max_step=\{max_step\}
.csparam fine_rate=\{fine_rate\} calibration_rate=\{calibration_rate\} trip_least=\{trip_least\} trip_half=\{trip_half\} crossing_half=\{crossing_half\} trip_share=\{trip_share\}
.csparam calibration_half=\{calibration_half\} calibration_step=\{calibration_step\} freeze_fine=\{freeze_fine\}
.option gmin=1e-18
bramp vts 0 v = v(vts_level) + v(ramp_weight) * (\{v_min\} + \{dv2\} * \{t_min\} / max(time - \{t_frame\} * floor(time / \{t_frame\}) - \{t_reset\}, \{t_min\}) - v(vts_level))
vpd_level pd_level 0 \{v_rail\}
rpd_hold00 pd_level xdut.xpix00.pd 1e22
rpd_hold01 pd_level xdut.xpix01.pd 1e22
rpd_hold10 pd_level xdut.xpix10.pd 1e22
rpd_hold11 pd_level xdut.xpix11.pd 1e22
iphoto00 xdut.xpix00.pd 0 pwl(0 0 1 0)
iphoto01 xdut.xpix01.pd 0 pwl(0 0 1 0)
iphoto10 xdut.xpix10.pd 0 pwl(0 0 1 0)
iphoto11 xdut.xpix11.pd 0 pwl(0 0 1 0)
vgate gate 0 pwl(0 0 1 0)
vrate rate 0 \{fine_rate\}
bgrid grid 0 v = v(gate) * sin(6.283185307 * v(rate) * time)
cgrid grid 0 1p
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
print frames v_min dv2 t_min t_int i_calibration span edge_rate t_select t_row t_ref_read t_read t_vts_hold > setting.txt
print t_ramp t_back t_cycle t_reset t_freeze t_frame v_handover v_middle v_max v_threshold trip_least trip_half trip_share crossing_half freeze_fine >> setting.txt

* Take the dark current of PD at the reset level, with RST at the anti-blooming level
* Hold every PD, because a floating PD leaves the operating point undecided at -40 C.
let dark_offset = v_antibloom - vdd
alter vreset_dark dc = $&dark_offset
alter vreset_b_dark dc = $&vdd
alter rpd_hold00 = 1
alter rpd_hold01 = 1
alter rpd_hold10 = 1
alter rpd_hold11 = 1
op
let dark_value = -i(vpd_level) / 4
set dark_text = \\"$&dark_value\\"
let source_bias_value = @m.xdut.xpix00.xmb1.msky130_fd_pr__nfet_01v8[id]
set source_bias_text = \\"$&source_bias_value\\"
let hold_bias_value = @m.xdut.xpix00.xmb2.msky130_fd_pr__nfet_01v8[id]
set hold_bias_text = \\"$&hold_bias_value\\"
setplot const
let dark_current = $dark_text
let source_bias = $source_bias_text
let hold_bias = $hold_bias_text
print dark_current source_bias hold_bias >> setting.txt
alter vreset_dark dc = 0
alter vreset_b_dark dc = 0
alter rpd_hold00 = 1e22
alter rpd_hold01 = 1e22
alter rpd_hold10 = 1e22
alter rpd_hold11 = 1e22

* Sweep PD through VRST in reset, one row selected at a time
let sweep_time = 100u
let sweep_high = vdd - 0.05 - v_rail
let sweep_low = vdd - 1.05 - v_rail
let first_end = 10u + sweep_time
let second_start = first_end + 10u
let second_end = second_start + sweep_time
alter @vreset_sweep[pwl] = [ 0 $&sweep_high 10u $&sweep_high $&first_end $&sweep_low $&second_start $&sweep_high $&second_end $&sweep_low ]
let select_fall = first_end + 2u
let select_rise = first_end + 4u
alter @vselect0_hold[pwl] = [ 0 $&vdd $&select_fall $&vdd $&select_rise 0 ]
alter @vselect1_hold[pwl] = [ 0 0 $&select_fall 0 $&select_rise $&vdd ]
let sweep_stop = second_end + 1u
let sweep_step = 2u
print sweep_time first_end second_start second_end >> setting.txt
tran $&sweep_step $&sweep_stop 0 $&sweep_step
let pd00 = v(xdut.xpix00.pd)
let pd01 = v(xdut.xpix01.pd)
let pd10 = v(xdut.xpix10.pd)
let pd11 = v(xdut.xpix11.pd)
let out1_0 = v(out1_0)
let out1_1 = v(out1_1)
wrdata sweep.txt pd00 pd01 pd10 pd11 out1_0 out1_1
alter @vreset_sweep[pwl] = [ 0 0 1 0 ]
alter @vselect0_hold[pwl] = [ 0 0 1 0 ]
alter @vselect1_hold[pwl] = [ 0 0 1 0 ]
setplot const

* Time each pixel's trip under the calibration current and its crossings of the three slow references after the dummy
alter @iphoto00[pwl] = [ 0 $&i_calibration 1 $&i_calibration ]
alter @iphoto01[pwl] = [ 0 $&i_calibration 1 $&i_calibration ]
alter @iphoto10[pwl] = [ 0 $&i_calibration 1 $&i_calibration ]
alter @iphoto11[pwl] = [ 0 $&i_calibration 1 $&i_calibration ]
let gate = vector(24) * 0
let level = 1
while level < 4
  let middle = 10u + level * t_cycle + t_ramp / 2
  let base = 8 * (level - 1)
  let gate[base] = middle - calibration_half
  let gate[base+2] = middle - calibration_half + 100n
  let gate[base+3] = 1
  let gate[base+4] = middle + calibration_half
  let gate[base+5] = 1
  let gate[base+6] = middle + calibration_half + 100n
  let level = level + 1
end
alter @vgate[pwl] = gate
alter vrate dc = $&calibration_rate
let calibration_stop = t_reset + t_int
tran $&calibration_step $&calibration_stop 0 $&calibration_step
let half = const.vdd / 2
let low_start = const.t_cycle + 5u
let low_end = 2 * const.t_cycle
let middle_start = 2 * const.t_cycle + 5u
let middle_end = 3 * const.t_cycle
let high_start = 3 * const.t_cycle + 5u
meas tran trip00 when v(xdut.xpix00.cmp)=$&half fall=1 from=$&const.t_reset
meas tran trip01 when v(xdut.xpix01.cmp)=$&half fall=1 from=$&const.t_reset
meas tran trip10 when v(xdut.xpix10.cmp)=$&half fall=1 from=$&const.t_reset
meas tran trip11 when v(xdut.xpix11.cmp)=$&half fall=1 from=$&const.t_reset
meas tran low00 when v(xdut.xpix00.cmp)=$&half fall=1 from=$&low_start to=$&low_end
meas tran low01 when v(xdut.xpix01.cmp)=$&half fall=1 from=$&low_start to=$&low_end
meas tran low10 when v(xdut.xpix10.cmp)=$&half fall=1 from=$&low_start to=$&low_end
meas tran low11 when v(xdut.xpix11.cmp)=$&half fall=1 from=$&low_start to=$&low_end
meas tran middle00 when v(xdut.xpix00.cmp)=$&half fall=1 from=$&middle_start to=$&middle_end
meas tran middle01 when v(xdut.xpix01.cmp)=$&half fall=1 from=$&middle_start to=$&middle_end
meas tran middle10 when v(xdut.xpix10.cmp)=$&half fall=1 from=$&middle_start to=$&middle_end
meas tran middle11 when v(xdut.xpix11.cmp)=$&half fall=1 from=$&middle_start to=$&middle_end
meas tran high00 when v(xdut.xpix00.cmp)=$&half fall=1 from=$&high_start to=$&const.t_reset
meas tran high01 when v(xdut.xpix01.cmp)=$&half fall=1 from=$&high_start to=$&const.t_reset
meas tran high10 when v(xdut.xpix10.cmp)=$&half fall=1 from=$&high_start to=$&const.t_reset
meas tran high11 when v(xdut.xpix11.cmp)=$&half fall=1 from=$&high_start to=$&const.t_reset
let vts = v(vts)
let vcomp = v(vcomp)
let rst = v(rst)
let supply = v(vdd)
let pd00 = v(xdut.xpix00.pd)
let pd01 = v(xdut.xpix01.pd)
let pd10 = v(xdut.xpix10.pd)
let pd11 = v(xdut.xpix11.pd)
let cmp00 = v(xdut.xpix00.cmp)
let cmp01 = v(xdut.xpix01.cmp)
let cmp10 = v(xdut.xpix10.cmp)
let cmp11 = v(xdut.xpix11.cmp)
wrdata calibration.txt vts vcomp rst supply pd00 pd01 pd10 pd11 cmp00 cmp01 cmp10 cmp11
set trip00 = \\"$&trip00\\"
set trip01 = \\"$&trip01\\"
set trip10 = \\"$&trip10\\"
set trip11 = \\"$&trip11\\"
set low00 = \\"$&low00\\"
set low01 = \\"$&low01\\"
set low10 = \\"$&low10\\"
set low11 = \\"$&low11\\"
set middle00 = \\"$&middle00\\"
set middle01 = \\"$&middle01\\"
set middle10 = \\"$&middle10\\"
set middle11 = \\"$&middle11\\"
set high00 = \\"$&high00\\"
set high01 = \\"$&high01\\"
set high10 = \\"$&high10\\"
set high11 = \\"$&high11\\"
setplot const
let wells = vector(4) * 0
let wells[0] = (i_calibration + dark_current) * ($trip00 - t_reset)
let wells[1] = (i_calibration + dark_current) * ($trip01 - t_reset)
let wells[2] = (i_calibration + dark_current) * ($trip10 - t_reset)
let wells[3] = (i_calibration + dark_current) * ($trip11 - t_reset)
compose crossings values $low00 $low01 $low10 $low11 $middle00 $middle01 $middle10 $middle11 $high00 $high01 $high10 $high11

* Set each pixel's points from its own well
* Frame 0 holds 0.95, 1, 1.2 and 2 times the handover current, and frame 1 holds 0.5 times, trips 1 % and 5 %
* before t_int and 3 times. A hot pixel with little or no handover current takes the full current q_ef / t_int.
compose multiples values 0.95 1 1.2 2 0.5 1 1 3
compose early values 1 1 1 1 1 0.99 0.95 1
let currents = vector(8) * 0
let trip_windows = vector(16) * 0
let pixel = 0
while pixel < 4
  let full = wells[pixel] / t_int
  let reference = full - dark_current
  if reference < 0.1 * full
    let reference = full
  end
  let frame = 0
  while frame < 2
    let point = 4 * frame + pixel
    let currents[point] = multiples[point] * reference + full * (1 / early[point] - 1)
    let total = currents[point] + dark_current
    let predicted = wells[pixel] / total
    let window_half = max(trip_least, min(trip_half, trip_share * predicted))
    if multiples[point] >= 1 & predicted < t_int + window_half
      let trip_windows[2*point] = frame * t_frame + t_reset + predicted - window_half
      let trip_windows[2*point+1] = frame * t_frame + t_reset + predicted + window_half
    end
    let frame = frame + 1
  end
  let pixel = pixel + 1
end
let steps = vector(6) * 0
let steps[2] = t_frame - 10n
let steps[4] = t_frame
let steps[1] = currents[0]
let steps[3] = currents[0]
let steps[5] = currents[4]
alter @iphoto00[pwl] = steps
let steps[1] = currents[1]
let steps[3] = currents[1]
let steps[5] = currents[5]
alter @iphoto01[pwl] = steps
let steps[1] = currents[2]
let steps[3] = currents[2]
let steps[5] = currents[6]
alter @iphoto10[pwl] = steps
let steps[1] = currents[3]
let steps[3] = currents[3]
let steps[5] = currents[7]
alter @iphoto11[pwl] = steps
let well_00 = wells[0]
let well_01 = wells[1]
let well_10 = wells[2]
let well_11 = wells[3]
print well_00 well_01 well_10 well_11 >> setting.txt
let iph_00_0 = currents[0]
let iph_01_0 = currents[1]
let iph_10_0 = currents[2]
let iph_11_0 = currents[3]
let iph_00_1 = currents[4]
let iph_01_1 = currents[5]
let iph_10_1 = currents[6]
let iph_11_1 = currents[7]
print iph_00_0 iph_01_0 iph_10_0 iph_11_0 iph_00_1 iph_01_1 iph_10_1 iph_11_1 >> setting.txt
let multiple_00_0 = multiples[0]
let multiple_01_0 = multiples[1]
let multiple_10_0 = multiples[2]
let multiple_11_0 = multiples[3]
let multiple_00_1 = multiples[4]
let multiple_01_1 = multiples[5]
let multiple_10_1 = multiples[6]
let multiple_11_1 = multiples[7]
print multiple_00_0 multiple_01_0 multiple_10_0 multiple_11_0 multiple_00_1 multiple_01_1 multiple_10_1 multiple_11_1 >> setting.txt
let early_00_0 = early[0]
let early_01_0 = early[1]
let early_10_0 = early[2]
let early_11_0 = early[3]
let early_00_1 = early[4]
let early_01_1 = early[5]
let early_10_1 = early[6]
let early_11_1 = early[7]
print early_00_0 early_01_0 early_10_0 early_11_0 early_00_1 early_01_1 early_10_1 early_11_1 >> setting.txt

* Mark the slots of the fine windows: each reference crossing, each predicted trip and the slow freeze
let slot = 10u
let slot_count = floor(frames * t_frame / slot) + 2
let marks = vector(slot_count) * 0
let frame = 0
while frame < frames
  let start = frame * t_frame
  let window_starts = vector(18) * 0
  let window_ends = vector(18) * 0
  let count = 0
  let k = 0
  while k < 12
    let window_starts[count] = start + crossings[k] - crossing_half
    let window_ends[count] = start + crossings[k] + crossing_half
    let count = count + 1
    let k = k + 1
  end
  let pixel = 0
  while pixel < 4
    let point = 4 * frame + pixel
    if trip_windows[2*point+1] > 0
      let window_starts[count] = trip_windows[2*point]
      let window_ends[count] = trip_windows[2*point+1]
      let count = count + 1
    end
    let pixel = pixel + 1
  end
  let window_starts[count] = start + t_freeze - 20u
  let window_ends[count] = start + t_freeze + freeze_fine
  let count = count + 1
  let window = 0
  while window < count
    let k = max(floor(window_starts[window] / slot), 0)
    let last = min(floor(window_ends[window] / slot), slot_count - 1)
    while k <= last
      let marks[k] = 1
      let k = k + 1
    end
    let window = window + 1
  end
  let frame = frame + 1
end
let runs = 0
let k = 1
while k < slot_count
  if marks[k] > 0.5 & marks[k-1] < 0.5
    let runs = runs + 1
  end
  let k = k + 1
end
let gate = vector(8 * runs) * 0
let position = 0
let k = 1
while k < slot_count
  if marks[k] > 0.5 & marks[k-1] < 0.5
    let gate[position] = k * slot
    let gate[position+2] = k * slot + 100n
    let gate[position+3] = 1
  end
  if marks[k] < 0.5 & marks[k-1] > 0.5
    let gate[position+4] = k * slot
    let gate[position+5] = 1
    let gate[position+6] = k * slot + 100n
    let position = position + 8
  end
  let k = k + 1
end
alter @vgate[pwl] = gate
alter vrate dc = $&fine_rate
let fine_windows = runs
print fine_windows >> setting.txt

* Run the frames
let frames_stop = frames * t_frame
tran $&max_step $&frames_stop 0 $&max_step
let vts = v(vts)
let vcomp = v(vcomp)
let rst = v(rst)
let sel0 = v(sel0)
let sel1 = v(sel1)
let supply = v(vdd)
let pd00 = v(xdut.xpix00.pd)
let pd01 = v(xdut.xpix01.pd)
let pd10 = v(xdut.xpix10.pd)
let pd11 = v(xdut.xpix11.pd)
let cmp00 = v(xdut.xpix00.cmp)
let cmp01 = v(xdut.xpix01.cmp)
let cmp10 = v(xdut.xpix10.cmp)
let cmp11 = v(xdut.xpix11.cmp)
let hold00 = v(xdut.xpix00.hold)
let hold01 = v(xdut.xpix01.hold)
let hold10 = v(xdut.xpix10.hold)
let hold11 = v(xdut.xpix11.hold)
let out1_0 = v(out1_0)
let out1_1 = v(out1_1)
let out2_0 = v(out2_0)
let out2_1 = v(out2_1)
wrdata frames.txt vts vcomp rst sel0 sel1 supply pd00 pd01 pd10 pd11 cmp00 cmp01 cmp10 cmp11 hold00 hold01 hold10 hold11 out1_0 out1_1 out2_0 out2_1
.endc"}
