bulrush-wake dac_alone bench: unit array step between adjacent codes, on its own
.include levels.sp

vdd vdd 0 {vdd}

* reference current, with the output resistance of a real source
iib 0 ib 80n
rib ib 0 100meg

* stage-1 loads, each through a current sense
vsensep vdd loadp 0
vsensen vdd loadn 0
xloadp loadp outp 0 sky130_fd_pr__res_high_po w=0.35 l=315
xloadn loadn outn 0 sky130_fd_pr__res_high_po w=0.35 l=315

* code and half from the logic, half low
vcode code 0 0
vselect select 0 0
xlogic code therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half select vdd code_drive

xdac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half outp outn ib vdd 0 bw_dac

.control
dc vcode -16 15 1
let idiff = i(vsensep) - i(vsensen)

* signed steps, so a unit steered the wrong way shows as a negative step_min_na
let steps = vector(length(idiff) - 1)
let k = 0
while k < length(steps)
  let steps[k] = (idiff[k + 1] - idiff[k]) * 1e9
  let k = k + 1
end
let step_na = vecmax(steps)
let step_min_na = vecmin(steps)
print step_na step_min_na
.endc
.end
