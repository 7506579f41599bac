.csparam supply={vdd}

* CELL AND CANDIDATE SENSE INVERTERS
* ML is swept by a source, so the keeper only loads MISS. Each candidate has the chosen sense
* PMOS and an NMOS of its own length.
VDD vdd 0 {vdd}
VSS vss 0 0
VML ml 0 {vdd}
VPREB preb 0 {vdd}
XPC ml preb miss vdd vss tincup_precharge
CMISS miss 0 {cmiss}
XP1 out1 ml vdd vdd sg13_lv_pmos w={w_sense_p} l={l_sense_p} ng=1 m=1
XN1 out1 ml vss vss sg13_lv_nmos w={w_sense_n} l={l_candidate1} ng=1 m=1
XP2 out2 ml vdd vdd sg13_lv_pmos w={w_sense_p} l={l_sense_p} ng=1 m=1
XN2 out2 ml vss vss sg13_lv_nmos w={w_sense_n} l={l_candidate2} ng=1 m=1
XP3 out3 ml vdd vdd sg13_lv_pmos w={w_sense_p} l={l_sense_p} ng=1 m=1
XN3 out3 ml vss vss sg13_lv_nmos w={w_sense_n} l={l_candidate3} ng=1 m=1
XP4 out4 ml vdd vdd sg13_lv_pmos w={w_sense_p} l={l_sense_p} ng=1 m=1
XN4 out4 ml vss vss sg13_lv_nmos w={w_sense_n} l={l_candidate4} ng=1 m=1

.control
set num_threads=1
dc vml 0 $&supply 1m
let half = supply/2

* TRIP POINTS
* The trip point is the ML level at which the output crosses half the supply.
meas dc trip when v(miss)=half fall=1
echo "periphery.trip.cell_v = $&trip"
foreach c 1 2 3 4
  meas dc trip when v(out{$c})=half fall=1
  echo "periphery.trip.candidate{$c}_v = $&trip"
end

* This bench holds no storage node.
echo "periphery.lost_states = 0"
.endc
