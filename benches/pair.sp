* Pair offset bench
* Each half is diode-connected and fed the same current, so the gate difference is the input offset.

vsupply vdd 0 {vdd}

* nfet pairs sink their half currents from the supply
ia_nmin vdd nmin_ga 0.5u
ib_nmin vdd nmin_gb 0.5u
xnmin nmin_ga nmin_gb nmin_ga nmin_gb 0 0 npair_min

ia_nlvt vdd nlvt_ga 0.5u
ib_nlvt vdd nlvt_gb 0.5u
xnlvt nlvt_ga nlvt_gb nlvt_ga nlvt_gb 0 0 npair_lvt

ia_ngrid vdd ngrid_ga 0.5u
ib_ngrid vdd ngrid_gb 0.5u
xngrid ngrid_ga ngrid_gb ngrid_ga ngrid_gb 0 0 npair_grid

* pfet pairs source their half currents into ground
ia_pload pload_ga 0 0.5u
ib_pload pload_gb 0 0.5u
xpload pload_ga pload_gb pload_ga pload_gb vdd vdd ppair_load

ia_podd podd_ga 0 0.5u
ib_podd podd_gb 0 0.5u
xpodd podd_ga podd_gb podd_ga podd_gb vdd vdd ppair_odd

.control
op
let npair_min_offset_mv = 1000 * (v(nmin_ga) - v(nmin_gb))
let npair_lvt_offset_mv = 1000 * (v(nlvt_ga) - v(nlvt_gb))
let npair_grid_offset_mv = 1000 * (v(ngrid_ga) - v(ngrid_gb))
let ppair_load_offset_mv = 1000 * (v(pload_gb) - v(pload_ga))
let ppair_odd_offset_mv = 1000 * (v(podd_gb) - v(podd_ga))
print npair_min_offset_mv npair_lvt_offset_mv npair_grid_offset_mv ppair_load_offset_mv ppair_odd_offset_mv
.endc
.end
