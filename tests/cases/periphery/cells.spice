* IDEAL PERIPHERY
* The precharge closes a switch from VDD to ML while PREB is low, and the sense is a comparator
* that draws no current. The driver closes a switch from VDD to its selected line 35 ps after its
* inputs select it (a 50 ps RC on the switch control), so its supply delivers exactly the line
* charge. Neither cell loads PREB, EVAL, SK or SM. The precharge switch
* is slow (120 ps on a 12 fF line) so that a 10 ps step resolves its current.
.model precharge_switch sw vt=0.6 vh=0.01 ron=10k roff=1t
.subckt tincup_precharge ML PREB MISS VDD VSS
BON on VSS V=1.2*u(0.6-v(PREB,VSS))
SPRE ML VDD on VSS precharge_switch
BSENSE MISS VSS V=1.2*u(0.6-v(ML,VSS))
.ends

.subckt tincup_sldriver EVAL SK SM SL SLB VDD VSS
BTRUE logic VSS V=1.2*u(v(EVAL,VSS)-0.6)*u(v(SK,VSS)-0.6)*u(0.6-v(SM,VSS))
BCOMP logicb VSS V=1.2*u(v(EVAL,VSS)-0.6)*u(0.6-v(SK,VSS))*u(0.6-v(SM,VSS))
RTRUE logic true 10k
CTRUE true VSS 5f
RCOMP logicb comp 10k
CCOMP comp VSS 5f
BTRUEB trueb VSS V=1.2-v(true,VSS)
BCOMPB compb VSS V=1.2-v(comp,VSS)
SUP SL VDD true VSS gate_switch
SDOWN SL VSS trueb VSS gate_switch
SUPB SLB VDD comp VSS gate_switch
SDOWNB SLB VSS compb VSS gate_switch
.ends
