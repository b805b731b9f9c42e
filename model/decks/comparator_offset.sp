comparator offset at the corner
* ------------------------------------------------------------------------------
* comparator_offset.sp  comparator input offset by a counted bisection
* ------------------------------------------------------------------------------
.include ../../circuits/clockgen.spice
.include ../../circuits/comparator.spice

.param period = 81.3802083n
.param delay  = 5n
.param vcm    = 1.5
.param large  = 0.5
.param vid    = 0
.param last   = 1

* One decision on the large input, then the test input replaces it in the
* middle of phase 2, and the run ends as the clock rises after its decision.
.param step   = {delay + 0.75*period}
.param sample = {delay + 2*period}

* ------------------------------------------------------------------------------
* supplies and clock
* ------------------------------------------------------------------------------

vavdd  avdd  0 {vdd}
vcmpdd cmpdd 0 {vdd}
vavss  avss  0 0

vclk clksrc 0 pulse(0 {vdd} {delay} 1n 1n {period/2 - 1n} {period})
rclk clksrc clk 50

xclock avdd avss clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen

* switch gate loads on the clock lines, estimated
cp1   p1   0 0.3p
cp1b  p1b  0 0.3p
cp1d  p1d  0 0.3p
cp1db p1db 0 0.3p
cp2   p2   0 0.3p
cp2b  p2b  0 0.3p
cp2d  p2d  0 0.3p
cp2db p2db 0 0.3p

* ------------------------------------------------------------------------------
* input
* ------------------------------------------------------------------------------

* one decision on a large input of sign last, then one on vid
vinp inpsrc 0 pwl(0 {vcm + last*large/2} {step} {vcm + last*large/2} {step + 1n} {vcm + vid/2})
vinn innsrc 0 pwl(0 {vcm - last*large/2} {step} {vcm - last*large/2} {step + 1n} {vcm - vid/2})
rinp inpsrc inp 600
rinn innsrc inn 600

* integrating capacitor of the second integrator seen at each input, estimated
cinp inp 0 0.5p
cinn inn 0 0.5p

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------

xdut cmpdd avss inp inn p1 p1b p2 p2b d db comparator

* DAC switch gate loads, estimated
cd  d  0 100f
cdb db 0 100f

* At the cold corner Newton, gmin and source stepping fail on the clockgen
* operating point in some mismatch samples. A 1 pS shunt on every node lets
* it converge and loads no node measurably.
.option rshunt=1e12

.tran 1n {sample}

* ------------------------------------------------------------------------------
* bisection
* ------------------------------------------------------------------------------

* The threshold is searched after a large positive and after a large negative
* decision, by 8 halvings of +-16 mV (0.125 mV).
.control
set num_threads=1

* Vectors of the search live in the constant plot, because every run makes
* a new plot and destroy all clears the old ones.
setplot const
let range = 0.016
let halvings = 8

foreach previous 1 -1
  let low = -range
  let high = range
  let count = 0
  alterparam last = $previous
  while count < halvings
    let middle = (low + high)/2
    alterparam vid = $&middle
    reset
    run
    let last_point = length(time) - 1
    if v(d)[last_point] > v(db)[last_point]
      let high = middle
    else
      let low = middle
    end
    destroy all
    let count = count + 1
  end
  if $previous > 0
    let after_high = (low + high)/2
  else
    let after_low = (low + high)/2
  end
end

let threshold_after_high_mv = 1e3*after_high
let threshold_after_low_mv = 1e3*after_low
let range_mv = 1e3*range
echo "threshold_after_high_mv = $&threshold_after_high_mv"
echo "threshold_after_low_mv = $&threshold_after_low_mv"
echo "range_mv = $&range_mv"
echo "halvings = $&count"
.endc

.end
