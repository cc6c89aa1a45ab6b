* openloop_amp: behavioural amplifier with the bench's names
* ----------------------------------------------------------------------
* openloop_amp.sp  behavioural amplifier for the open-loop figures
* ----------------------------------------------------------------------

vdd    vdd   0     1.8
vref   ref   0     0.6
vin    vin   0     0.6 ac 1

* The tail sits on a divider at 1.35 V, inside xinput so that its
* name is xamp.xinput.tail as in the transistor netlist.
.subckt input_stage vdd
rupper vdd   tail  45k
rlower tail  0     135k
.ends input_stage

* first stage, 3000 (69.5 dB) with a pole at 2 kHz
.subckt amplifier vdd inp inn vout
xinput vdd   input_stage
gdiff  0     first inp   inn   1
rfirst first 0     3k
cfirst first 0     26.526n

* Two zero-pole sections, each a zero at 20 MHz and a pole at 200 MHz with its
* loss of 10 made up, bring the gain back above 0 dB. The first falling
* crossing is then not the only one.
ebuf1  a1    0     first 0     1
rboost1 a1    b1    9k
cboost1 a1    b1    0.8842p
rtail1 b1    0     1k
ebuf2  a2    0     b1    0     10
rboost2 a2    b2    9k
cboost2 a2    b2    0.8842p
rtail2 b2    0     1k

* common-mode gain of 0.05 added at the output
ecm1   half  0     inp   0     0.025
ecm2   common half inn   0     0.025
eout   vout  common b2   0     10
.ends amplifier

xamp   vdd   vin   inn   vout  amplifier

* feedback network of gain 10 about ref
efb    fb    ref   vout  ref   0.1
cload  vout  0     10p

* closed at DC through 1 GH, open above a few uHz
lloop  fb    inn   1g
closed inn   acg   1
vcm    acg   0     0 ac 0
