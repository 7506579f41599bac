v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -450 80 -450 80 450 -80 450 -80 -450 {}
L 4 -100 -430 -80 -430 {}
B 5 -102.5 -432.5 -97.5 -427.5 {name=BL1_0 dir=inout}
T {BL1_0} -75 -436 0 0 0.2 0.2 {}
L 4 -100 -410 -80 -410 {}
B 5 -102.5 -412.5 -97.5 -407.5 {name=BL1B_0 dir=inout}
T {BL1B_0} -75 -416 0 0 0.2 0.2 {}
L 4 -100 -390 -80 -390 {}
B 5 -102.5 -392.5 -97.5 -387.5 {name=BL2_0 dir=inout}
T {BL2_0} -75 -396 0 0 0.2 0.2 {}
L 4 -100 -370 -80 -370 {}
B 5 -102.5 -372.5 -97.5 -367.5 {name=BL2B_0 dir=inout}
T {BL2B_0} -75 -376 0 0 0.2 0.2 {}
L 4 -100 -350 -80 -350 {}
B 5 -102.5 -352.5 -97.5 -347.5 {name=BL1_1 dir=inout}
T {BL1_1} -75 -356 0 0 0.2 0.2 {}
L 4 -100 -330 -80 -330 {}
B 5 -102.5 -332.5 -97.5 -327.5 {name=BL1B_1 dir=inout}
T {BL1B_1} -75 -336 0 0 0.2 0.2 {}
L 4 -100 -310 -80 -310 {}
B 5 -102.5 -312.5 -97.5 -307.5 {name=BL2_1 dir=inout}
T {BL2_1} -75 -316 0 0 0.2 0.2 {}
L 4 -100 -290 -80 -290 {}
B 5 -102.5 -292.5 -97.5 -287.5 {name=BL2B_1 dir=inout}
T {BL2B_1} -75 -296 0 0 0.2 0.2 {}
L 4 -100 -270 -80 -270 {}
B 5 -102.5 -272.5 -97.5 -267.5 {name=BL1_2 dir=inout}
T {BL1_2} -75 -276 0 0 0.2 0.2 {}
L 4 -100 -250 -80 -250 {}
B 5 -102.5 -252.5 -97.5 -247.5 {name=BL1B_2 dir=inout}
T {BL1B_2} -75 -256 0 0 0.2 0.2 {}
L 4 -100 -230 -80 -230 {}
B 5 -102.5 -232.5 -97.5 -227.5 {name=BL2_2 dir=inout}
T {BL2_2} -75 -236 0 0 0.2 0.2 {}
L 4 -100 -210 -80 -210 {}
B 5 -102.5 -212.5 -97.5 -207.5 {name=BL2B_2 dir=inout}
T {BL2B_2} -75 -216 0 0 0.2 0.2 {}
L 4 -100 -190 -80 -190 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=BL1_3 dir=inout}
T {BL1_3} -75 -196 0 0 0.2 0.2 {}
L 4 -100 -170 -80 -170 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=BL1B_3 dir=inout}
T {BL1B_3} -75 -176 0 0 0.2 0.2 {}
L 4 -100 -150 -80 -150 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=BL2_3 dir=inout}
T {BL2_3} -75 -156 0 0 0.2 0.2 {}
L 4 -100 -130 -80 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=BL2B_3 dir=inout}
T {BL2B_3} -75 -136 0 0 0.2 0.2 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=BL1_4 dir=inout}
T {BL1_4} -75 -116 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=BL1B_4 dir=inout}
T {BL1B_4} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=BL2_4 dir=inout}
T {BL2_4} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=BL2B_4 dir=inout}
T {BL2B_4} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=BL1_5 dir=inout}
T {BL1_5} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=BL1B_5 dir=inout}
T {BL1B_5} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=BL2_5 dir=inout}
T {BL2_5} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=BL2B_5 dir=inout}
T {BL2B_5} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=SL0 dir=inout}
T {SL0} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=SL1 dir=inout}
T {SL1} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=SL2 dir=inout}
T {SL2} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=SL3 dir=inout}
T {SL3} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=SL4 dir=inout}
T {SL4} -75 124 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=SL5 dir=inout}
T {SL5} -75 144 0 0 0.2 0.2 {}
L 4 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=SLB0 dir=inout}
T {SLB0} -75 164 0 0 0.2 0.2 {}
L 4 -100 190 -80 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=SLB1 dir=inout}
T {SLB1} -75 184 0 0 0.2 0.2 {}
L 4 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=SLB2 dir=inout}
T {SLB2} -75 204 0 0 0.2 0.2 {}
L 4 -100 230 -80 230 {}
B 5 -102.5 227.5 -97.5 232.5 {name=SLB3 dir=inout}
T {SLB3} -75 224 0 0 0.2 0.2 {}
L 4 -100 250 -80 250 {}
B 5 -102.5 247.5 -97.5 252.5 {name=SLB4 dir=inout}
T {SLB4} -75 244 0 0 0.2 0.2 {}
L 4 -100 270 -80 270 {}
B 5 -102.5 267.5 -97.5 272.5 {name=SLB5 dir=inout}
T {SLB5} -75 264 0 0 0.2 0.2 {}
L 4 -100 290 -80 290 {}
B 5 -102.5 287.5 -97.5 292.5 {name=WL0 dir=inout}
T {WL0} -75 284 0 0 0.2 0.2 {}
L 4 -100 310 -80 310 {}
B 5 -102.5 307.5 -97.5 312.5 {name=WL1 dir=inout}
T {WL1} -75 304 0 0 0.2 0.2 {}
L 4 -100 330 -80 330 {}
B 5 -102.5 327.5 -97.5 332.5 {name=ML0 dir=inout}
T {ML0} -75 324 0 0 0.2 0.2 {}
L 4 -100 350 -80 350 {}
B 5 -102.5 347.5 -97.5 352.5 {name=ML1 dir=inout}
T {ML1} -75 344 0 0 0.2 0.2 {}
L 4 -100 370 -80 370 {}
B 5 -102.5 367.5 -97.5 372.5 {name=VGND0 dir=inout}
T {VGND0} -75 364 0 0 0.2 0.2 {}
L 4 -100 390 -80 390 {}
B 5 -102.5 387.5 -97.5 392.5 {name=VGND1 dir=inout}
T {VGND1} -75 384 0 0 0.2 0.2 {}
L 4 -100 410 -80 410 {}
B 5 -102.5 407.5 -97.5 412.5 {name=VDD dir=inout}
T {VDD} -75 404 0 0 0.2 0.2 {}
L 4 -100 430 -80 430 {}
B 5 -102.5 427.5 -97.5 432.5 {name=VSS dir=inout}
T {VSS} -75 424 0 0 0.2 0.2 {}
T {@symname} 0 -475 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 455 0 0 0.3 0.3 {hcenter=true}
