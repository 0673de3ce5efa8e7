Luavel ctle bench: rx_ctle ac over its eight codes, operating point, and the cal rejection
************************************************************************************
* ctle.sp                CTLE gain, peaking, output pole, cal and compression
************************************************************************************
* At ss (125 C) the transient's Newton steps stall on picoamp residues in the devices' internal
* body-resistor nodes. With the default abstol of 1 pA the cal transient took 84,000 time points
* for 20 ns (doc/notes/frontend-ss-abstol.md), and 10 pA is far below any current that this bench
* measures (1 mV on 330 ohm is 3 uA).
.option abstol=1e-11

* --- device under test, fed from rx_term
Xterm inp inn vcm vdd 0 rx_term
Xctle inp inn vop von cal c2 c1 c0 ibias vddc 0 rx_ctle

* --- supplies, the CTLE's alone for idd_ma
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* --- bench reference, Norton
Ib vdd ibias 100u
Rib vdd ibias 1Meg

* --- code and cal pins behind 1 kohm
.param code = 0
.param cal = 0
Vcal cald 0 {cal*vdd}
Rcal cald cal 1k
Vc2 c2d 0 {floor(code/4)*vdd}
Rc2 c2d c2 1k
Vc1 c1d 0 {(floor(code/2) - 2*floor(code/4))*vdd}
Rc1 c1d c1 1k
Vc0 c0d 0 {(code - 2*floor(code/2))*vdd}
Rc0 c0d c0 1k

* --- quad input load
* A scratch ac of rx_slicer_quad at tt (1 GHz, inputs at 1.2 V) gave 54 fF a side with its
* clocks low and 120 fF with them high. With the lane's 10 fF of wire, 150 fF is the high side
* of the real load.
Clp vop 0 150f
Cln von 0 150f

* --- transmitter and AC caps
* One period of PRBS7 at 2 Gb/s with 80 ps edges, 800 mVppd into 100 ohm. It starts at 0 mVd so
* that the AC caps start at their operating point.
* acin: 1 for the gain runs, 0 for the output impedance run (then Izo drives the outputs)
.param acin = 1
.param acout = 0
* prbs: 1 for the cal transient, 0 for the compression runs
.param prbs = 1
.param sinpp = 0
Izo von vop dc 0 ac {acout}
Vsp spa 0 dc 0 ac {0.5*acin} PWL(
+ 0p {prbs*0m} 960p {prbs*0m} 1040p {prbs*-400m} 3960p {prbs*-400m} 4040p {prbs*400m} 4460p {prbs*400m} 4540p {prbs*-400m} 6960p {prbs*-400m}
+ 7040p {prbs*400m} 7960p {prbs*400m} 8040p {prbs*-400m} 9960p {prbs*-400m} 10040p {prbs*400m} 10460p {prbs*400m} 10540p {prbs*-400m} 10960p {prbs*-400m}
+ 11040p {prbs*400m} 11460p {prbs*400m} 11540p {prbs*-400m} 12960p {prbs*-400m} 13040p {prbs*400m} 14960p {prbs*400m} 15040p {prbs*-400m} 15960p {prbs*-400m}
+ 16040p {prbs*400m} 16460p {prbs*400m} 16540p {prbs*-400m} 17960p {prbs*-400m} 18040p {prbs*400m} 18460p {prbs*400m} 18540p {prbs*-400m} 18960p {prbs*-400m}
+ 19040p {prbs*400m} 19960p {prbs*400m} 20040p {prbs*-400m} 20960p {prbs*-400m} 21040p {prbs*400m} 22460p {prbs*400m} 22540p {prbs*-400m} 22960p {prbs*-400m}
+ 23040p {prbs*400m} 23460p {prbs*400m} 23540p {prbs*-400m} 23960p {prbs*-400m} 24040p {prbs*400m} 24460p {prbs*400m} 24540p {prbs*-400m} 25460p {prbs*-400m}
+ 25540p {prbs*400m} 27960p {prbs*400m} 28040p {prbs*-400m} 28460p {prbs*-400m} 28540p {prbs*400m} 28960p {prbs*400m} 29040p {prbs*-400m} 30960p {prbs*-400m}
+ 31040p {prbs*400m} 32460p {prbs*400m} 32540p {prbs*-400m} 33960p {prbs*-400m} 34040p {prbs*400m} 34460p {prbs*400m} 34540p {prbs*-400m} 35460p {prbs*-400m}
+ 35540p {prbs*400m} 35960p {prbs*400m} 36040p {prbs*-400m} 36960p {prbs*-400m} 37040p {prbs*400m} 37960p {prbs*400m} 38040p {prbs*-400m} 38460p {prbs*-400m}
+ 38540p {prbs*400m} 39460p {prbs*400m} 39540p {prbs*-400m} 39960p {prbs*-400m} 40040p {prbs*400m} 40460p {prbs*400m} 40540p {prbs*-400m} 40960p {prbs*-400m}
+ 41040p {prbs*400m} 41960p {prbs*400m} 42040p {prbs*-400m} 42460p {prbs*-400m} 42540p {prbs*400m} 44460p {prbs*400m} 44540p {prbs*-400m} 44960p {prbs*-400m}
+ 45040p {prbs*400m} 45960p {prbs*400m} 46040p {prbs*-400m} 47460p {prbs*-400m} 47540p {prbs*400m} 48460p {prbs*400m} 48540p {prbs*-400m} 48960p {prbs*-400m}
+ 49040p {prbs*400m} 49460p {prbs*400m} 49540p {prbs*-400m} 50460p {prbs*-400m} 50540p {prbs*400m} 50960p {prbs*400m} 51040p {prbs*-400m} 51460p {prbs*-400m}
+ 51540p {prbs*400m} 52960p {prbs*400m} 53040p {prbs*-400m} 53460p {prbs*-400m} 53540p {prbs*400m} 54960p {prbs*400m} 55040p {prbs*-400m} 55960p {prbs*-400m}
+ 56040p {prbs*400m} 56960p {prbs*400m} 57040p {prbs*-400m} 57960p {prbs*-400m} 58040p {prbs*400m} 58460p {prbs*400m} 58540p {prbs*-400m} 58960p {prbs*-400m}
+ 59040p {prbs*400m} 59460p {prbs*400m} 59540p {prbs*-400m} 59960p {prbs*-400m} 60040p {prbs*400m} 60460p {prbs*400m} 60540p {prbs*-400m} 60960p {prbs*-400m}
+ 61040p {prbs*400m})
Vsn sna 0 dc 0 ac {-0.5*acin} PWL(
+ 0p {prbs*-0m} 960p {prbs*-0m} 1040p {prbs*400m} 3960p {prbs*400m} 4040p {prbs*-400m} 4460p {prbs*-400m} 4540p {prbs*400m} 6960p {prbs*400m}
+ 7040p {prbs*-400m} 7960p {prbs*-400m} 8040p {prbs*400m} 9960p {prbs*400m} 10040p {prbs*-400m} 10460p {prbs*-400m} 10540p {prbs*400m} 10960p {prbs*400m}
+ 11040p {prbs*-400m} 11460p {prbs*-400m} 11540p {prbs*400m} 12960p {prbs*400m} 13040p {prbs*-400m} 14960p {prbs*-400m} 15040p {prbs*400m} 15960p {prbs*400m}
+ 16040p {prbs*-400m} 16460p {prbs*-400m} 16540p {prbs*400m} 17960p {prbs*400m} 18040p {prbs*-400m} 18460p {prbs*-400m} 18540p {prbs*400m} 18960p {prbs*400m}
+ 19040p {prbs*-400m} 19960p {prbs*-400m} 20040p {prbs*400m} 20960p {prbs*400m} 21040p {prbs*-400m} 22460p {prbs*-400m} 22540p {prbs*400m} 22960p {prbs*400m}
+ 23040p {prbs*-400m} 23460p {prbs*-400m} 23540p {prbs*400m} 23960p {prbs*400m} 24040p {prbs*-400m} 24460p {prbs*-400m} 24540p {prbs*400m} 25460p {prbs*400m}
+ 25540p {prbs*-400m} 27960p {prbs*-400m} 28040p {prbs*400m} 28460p {prbs*400m} 28540p {prbs*-400m} 28960p {prbs*-400m} 29040p {prbs*400m} 30960p {prbs*400m}
+ 31040p {prbs*-400m} 32460p {prbs*-400m} 32540p {prbs*400m} 33960p {prbs*400m} 34040p {prbs*-400m} 34460p {prbs*-400m} 34540p {prbs*400m} 35460p {prbs*400m}
+ 35540p {prbs*-400m} 35960p {prbs*-400m} 36040p {prbs*400m} 36960p {prbs*400m} 37040p {prbs*-400m} 37960p {prbs*-400m} 38040p {prbs*400m} 38460p {prbs*400m}
+ 38540p {prbs*-400m} 39460p {prbs*-400m} 39540p {prbs*400m} 39960p {prbs*400m} 40040p {prbs*-400m} 40460p {prbs*-400m} 40540p {prbs*400m} 40960p {prbs*400m}
+ 41040p {prbs*-400m} 41960p {prbs*-400m} 42040p {prbs*400m} 42460p {prbs*400m} 42540p {prbs*-400m} 44460p {prbs*-400m} 44540p {prbs*400m} 44960p {prbs*400m}
+ 45040p {prbs*-400m} 45960p {prbs*-400m} 46040p {prbs*400m} 47460p {prbs*400m} 47540p {prbs*-400m} 48460p {prbs*-400m} 48540p {prbs*400m} 48960p {prbs*400m}
+ 49040p {prbs*-400m} 49460p {prbs*-400m} 49540p {prbs*400m} 50460p {prbs*400m} 50540p {prbs*-400m} 50960p {prbs*-400m} 51040p {prbs*400m} 51460p {prbs*400m}
+ 51540p {prbs*-400m} 52960p {prbs*-400m} 53040p {prbs*400m} 53460p {prbs*400m} 53540p {prbs*-400m} 54960p {prbs*-400m} 55040p {prbs*400m} 55960p {prbs*400m}
+ 56040p {prbs*-400m} 56960p {prbs*-400m} 57040p {prbs*400m} 57960p {prbs*400m} 58040p {prbs*-400m} 58460p {prbs*-400m} 58540p {prbs*400m} 58960p {prbs*400m}
+ 59040p {prbs*-400m} 59460p {prbs*-400m} 59540p {prbs*400m} 59960p {prbs*400m} 60040p {prbs*-400m} 60460p {prbs*-400m} 60540p {prbs*400m} 60960p {prbs*400m}
+ 61040p {prbs*-400m})
* a sine in series for the compression runs (sinpp: open-circuit differential pp)
Vsinp sp spa SIN(0 {sinpp/4} 20MEG)
Vsinn sn sna SIN(0 {0 - sinpp/4} 20MEG)
Rsp sp bp 50
Rsn sn bn 50
Cacp bp inp 100n
Cacn bn inn 100n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 1. operating point, code 0
op
let vcmo = (v(vop) + v(von)) / 2
let idd = -i(vddc) * 1000
echo "vout_cm_v = $&vcmo"
echo "idd_ma = $&idd"

* 2. gain at each code, 50 points a decade with 1 GHz on the grid
alterparam code = 0
reset
ac dec 50 1e6 1e10
let h = (v(vop) - v(von)) / (v(inp) - v(inn))
wrdata ctle_c0.txt h
alterparam code = 1
reset
ac dec 50 1e6 1e10
let h = (v(vop) - v(von)) / (v(inp) - v(inn))
wrdata ctle_c1.txt h
alterparam code = 2
reset
ac dec 50 1e6 1e10
let h = (v(vop) - v(von)) / (v(inp) - v(inn))
wrdata ctle_c2.txt h
alterparam code = 3
reset
ac dec 50 1e6 1e10
let h = (v(vop) - v(von)) / (v(inp) - v(inn))
wrdata ctle_c3.txt h
alterparam code = 4
reset
ac dec 50 1e6 1e10
let h = (v(vop) - v(von)) / (v(inp) - v(inn))
wrdata ctle_c4.txt h
alterparam code = 5
reset
ac dec 50 1e6 1e10
let h = (v(vop) - v(von)) / (v(inp) - v(inn))
wrdata ctle_c5.txt h
alterparam code = 6
reset
ac dec 50 1e6 1e10
let h = (v(vop) - v(von)) / (v(inp) - v(inn))
wrdata ctle_c6.txt h
alterparam code = 7
reset
ac dec 50 1e6 1e10
let h = (v(vop) - v(von)) / (v(inp) - v(inn))
wrdata ctle_c7.txt h

* differential output impedance, 1 A into vop out of von
alterparam code = 0
alterparam acin = 0
alterparam acout = 1
reset
ac dec 50 1e6 1e10
let zo = v(vop) - v(von)
wrdata ctle_zout.txt zo

* 3. cal rejection at code 7
alterparam acin = 1
alterparam acout = 0
alterparam cal = 1
reset
op
let vcmc = (v(vop) + v(von)) / 2
echo "vout_cm_cal_v = $&vcmc"
tran 5p 65n
let vid = v(inp) - v(inn)
let vod = v(vop) - v(von)
meas tran inmax max vid from=3n to=64.5n
meas tran inmin min vid from=3n to=64.5n
meas tran outmax max vod from=3n to=64.5n
meas tran outmin min vod from=3n to=64.5n
let inpp = (inmax - inmin) * 1000
let outpp = (outmax - outmin) * 1000
let rej = 20 * log10(inpp / outpp)
echo "cal_in_mvpp = $&inpp"
echo "cal_out_mvpp = $&outpp"
echo "cal_rejection_db = $&rej"

* 4. compression at 20 MHz, code 0
* 20 MHz is below every code's zero. The two runs put 100 and 600 mVppd at the pins (about 200
* and 1200 mVppd open circuit), and the gain is read over the second period of each.
alterparam cal = 0
alterparam code = 0
alterparam prbs = 0
alterparam sinpp = 0.2
reset
tran 20p 100n
let vid = v(inp) - v(inn)
let vod = v(vop) - v(von)
meas tran i1max max vid from=50n to=100n
meas tran i1min min vid from=50n to=100n
meas tran o1max max vod from=50n to=100n
meas tran o1min min vod from=50n to=100n
let g1 = (o1max - o1min) / (i1max - i1min)
set g1_small = $&g1
alterparam sinpp = 1.2
reset
tran 20p 100n
let vid = v(inp) - v(inn)
let vod = v(vop) - v(von)
meas tran i2max max vid from=50n to=100n
meas tran i2min min vid from=50n to=100n
meas tran o2max max vod from=50n to=100n
meas tran o2min min vod from=50n to=100n
let in2 = (i2max - i2min) * 1000
let g2 = (o2max - o2min) / (i2max - i2min)
let g1b = $g1_small
let comp = 20 * log10(g1b / g2)
echo "comp_in_mvpp = $&in2"
echo "comp_db = $&comp"
.endc
.end
