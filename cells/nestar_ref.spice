.subckt nestar_ref vdd vss vref ve vg1 icopy

xcore vdd vss ve vg1 vref g4 g6 x c w1 w2 nestar_core
xmirror vdd vss ve vg1 vref g4 g6 icopy pgate pcas d8 sin sve sref nestar_mirror
xstartup vdd vss ve vg1 pgate pcas fire x vref g4 g6 w1 w2 nestar_startup
xwell1 vdd vss vg1 pgate pcas x g4 w1 nestar_wellbias
xwell2 vdd vss vg1 pgate pcas c g6 w2 nestar_wellbias

.ends nestar_ref
