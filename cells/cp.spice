* Current-steering charge pump

.subckt cp up upb dn dnb out ib en preset t0 t1 t2 t3 vdd vss

* control inverters
XM1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4 presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias input and trim legs
XM5 ib ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ ten units of 2 uA, long for matching
XM6 lb ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ base, five units
XM7 l0 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ t0, one unit
XM8 l1 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ t1, two units
XM9 l2 ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ t2, four units
XM10 l3 ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ t3, eight units
XM11 ts vdd lb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the trim switches
XM12 ts t0 l0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 ts t1 l1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14 ts t2 l2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM15 ts t3 l3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM16 pb vdd ts vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, matches the enable switch of the sense replica

* pmos reference, wide-swing cascode
XM17 pm pb vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29.0 pd=162.32 ps=202.9 $ two units of 10 uA, long for up/down matching
XM18 pb pc pe vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XM19 pe vss pm vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=37.16 ps=55.74 $ matches the drop of the enable switch XM60
XM20 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets about 0.2 V across the sources
XM21 pc ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 4 uA

* nmos reference, wide-swing cascode
XM22 rm pb vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29.0 pd=162.32 ps=202.9
XM23 nb pc re vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XM62 re vss rm vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=37.16 ps=55.74
XM24 nb nc ne vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM26 ne vdd nm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the drop of the enable switch XM61
XM25 nm nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ two units of 10 uA
XM27 nc pb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=34.58 ps=69.16 $ 4 uA
XM28 nc nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets about 0.15 V across the sinks

* up source
* The mirrors stay biased while en is low and XM60 and XM61 open the output branches below their
* cascodes, so full current returns a few ns after en. Switches above the cascodes moved the balance.
XM29 um pb vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=20 ad=58.0 as=63.8 pd=405.8 ps=446.38 $ five units, 50 uA at code 5
XM30 us pc ue vdd sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=10 ad=29.0 as=34.8 pd=202.9 ps=243.48
XM60 ue enb um vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=13.92 pd=92.9 ps=111.48 $ enable, about 2 mV at 50 uA
XM31 out upb us vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16 $ wide, keeps the cascode out of triode at 1.45 V and ss
XM32 dump up us vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16

* down sink
XM33 dm nb vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ five units, 50 uA at code 5
XM34 ds nc de vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XM61 de en dm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8 $ enable, about 1 mV at 50 uA
XM35 out dn ds vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sized against the up switch to center the charge balance
XM36 dump dnb ds vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* buffer input select
XM37 bin presetb out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM38 bin preset out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM39 bin preset tee vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM40 bin presetb tee vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM56 tee preset mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM57 tee presetb mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM58 tee presetb dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the tee on dump to keep leakage off out
XM59 tee preset dump vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 vdd mid vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm
XR2 mid rb vss sky130_fd_pr__res_high_po w=0.35 l=100
XM41 rb preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ divider draws only in preset

* buffer bias
XM42 nt ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 20 uA tail
XM43 pt ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XM44 pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XM45 ptl pt vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=8 ad=23.2 as=29.0 pd=162.32 ps=202.9 $ 20 uA tail

* nmos input pair
* The two pairs drive dump together. Each pair cuts off near one end of the
* 0.35 to 1.45 V range, where the other pair still follows out.
XM46 na bin nt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM47 dump dump nt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM48 na na vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM49 dump na vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos input pair
XM50 pa bin ptl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM51 dump dump ptl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM52 pa pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM53 dump pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump hold and preset drive
* The buffer can source or sink only its tail current. The capacitor holds dump
* through up or dn pulses longer than that allows.
XC1 dump vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ about 1 pF
XM54 out preset dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM55 out presetb dump vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
