* tincup_sldriver truth table: EVAL, SK and SM step through their eight states, SL and SLB drive 20 fF each
* State k (EVAL = bit 2, SK = bit 1, SM = bit 0) is held from 2k ns to 2k+2 ns, and both lines are read 0.2 ns
* before it ends. The including deck gives the models, the temperature, vdd and the driver's netlist.
xdut eval sk sm sl slb vdd 0 tincup_sldriver
vsupply vdd 0 {vdd}
veval eval 0 pwl(0 0 7.95n 0 8n {vdd})
vkey sk 0 pwl(0 0 3.95n 0 4n {vdd} 7.95n {vdd} 8n 0 11.95n 0 12n {vdd})
vmask sm 0 pwl(0 0 1.95n 0 2n {vdd} 3.95n {vdd} 4n 0 5.95n 0 6n {vdd} 7.95n {vdd} 8n 0 9.95n 0 10n {vdd}
+ 11.95n {vdd} 12n 0 13.95n 0 14n {vdd})
csl sl 0 20f
cslb slb 0 20f

.control
set num_threads=1
tran 10p 16n
meas tran sl_0 find v(sl) at=1.8n
meas tran slb_0 find v(slb) at=1.8n
meas tran sl_1 find v(sl) at=3.8n
meas tran slb_1 find v(slb) at=3.8n
meas tran sl_2 find v(sl) at=5.8n
meas tran slb_2 find v(slb) at=5.8n
meas tran sl_3 find v(sl) at=7.8n
meas tran slb_3 find v(slb) at=7.8n
meas tran sl_4 find v(sl) at=9.8n
meas tran slb_4 find v(slb) at=9.8n
meas tran sl_5 find v(sl) at=11.8n
meas tran slb_5 find v(slb) at=11.8n
meas tran sl_6 find v(sl) at=13.8n
meas tran slb_6 find v(slb) at=13.8n
meas tran sl_7 find v(sl) at=15.8n
meas tran slb_7 find v(slb) at=15.8n
.endc
