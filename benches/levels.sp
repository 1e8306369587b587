* logic levels for the receiver's code and half inputs

* thermometer bit k of code c: high when c + 16 > k, through the logic's output resistance
.subckt code_level code out vdd params: k=0
bout drive 0 v = v(code) + 16 > {k} + 0.5 ? v(vdd) : 0
rout drive out 1k
.ends code_level

.subckt code_drive code therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half select vdd
xbit0 code therm0 vdd code_level k=0
xbit1 code therm1 vdd code_level k=1
xbit2 code therm2 vdd code_level k=2
xbit3 code therm3 vdd code_level k=3
xbit4 code therm4 vdd code_level k=4
xbit5 code therm5 vdd code_level k=5
xbit6 code therm6 vdd code_level k=6
xbit7 code therm7 vdd code_level k=7
xbit8 code therm8 vdd code_level k=8
xbit9 code therm9 vdd code_level k=9
xbit10 code therm10 vdd code_level k=10
xbit11 code therm11 vdd code_level k=11
xbit12 code therm12 vdd code_level k=12
xbit13 code therm13 vdd code_level k=13
xbit14 code therm14 vdd code_level k=14
xbit15 code therm15 vdd code_level k=15
xbit16 code therm16 vdd code_level k=16
xbit17 code therm17 vdd code_level k=17
xbit18 code therm18 vdd code_level k=18
xbit19 code therm19 vdd code_level k=19
xbit20 code therm20 vdd code_level k=20
xbit21 code therm21 vdd code_level k=21
xbit22 code therm22 vdd code_level k=22
xbit23 code therm23 vdd code_level k=23
xbit24 code therm24 vdd code_level k=24
xbit25 code therm25 vdd code_level k=25
xbit26 code therm26 vdd code_level k=26
xbit27 code therm27 vdd code_level k=27
xbit28 code therm28 vdd code_level k=28
xbit29 code therm29 vdd code_level k=29
xbit30 code therm30 vdd code_level k=30
bhalf halfdrive 0 v = v(select) > 0.5 ? v(vdd) : 0
rhalf halfdrive half 1k
.ends code_drive
