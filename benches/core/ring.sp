Kaulin core loop ringing after small current steps

.param tramp=10u

* supply ramp
VDD vdd 0 PWL(0 0 {tramp} {vdd})

XCORE vdd 0 vref ibref ibout hold vref_core

* buffer inputs and wire loads on VREF, IBREF and IBOUT
.include $ROOT/benches/core/loads.spice

* current steps of about 2 % of each generator branch
ISTEPN 0 xcore.vrn PULSE(0 20n 150u 10n 10n 1 2)
ISTEPP 0 xcore.vrp PULSE(0 20n 300u 10n 10n 1 2)

.control
set num_threads=1
save v(vref) v(xcore.vrn) v(xcore.gpn) v(xcore.d4n) v(xcore.vrp) v(xcore.gnp) v(xcore.d4p)
tran 0.02u 450u 0 0.05u

* ringing of each net after each step
* The first extremum is the largest deviation from the value at the end of the window,
* and the figure is the largest deviation of opposite sign after it, as a share of the
* first. A response with no opposite swing gives 0. The window of each step ends before
* the next one, and VREF is read in both. The measures write nowhere, so that only the
* figures below are printed.
let which = 0
foreach loop n p
  if which eq 0
    set start = 150u
    set stop = 299u
    set nets = ( vrn gpn d4n vref )
  else
    set start = 300u
    set stop = 449u
    set nets = ( vrp gnp d4p vref )
  end
  let which = which + 1
  let worst = 0
  foreach net $nets
    strcmp at_vref $net vref
    if $at_vref eq 0
      let trace = v(vref)
    else
      let trace = v(xcore.$net)
    end
    meas tran final find trace at=$stop > /dev/null
    meas tran high max trace from=$start to=$stop > /dev/null
    meas tran low min trace from=$start to=$stop > /dev/null
    meas tran high_at max_at trace from=$start to=$stop > /dev/null
    meas tran low_at min_at trace from=$start to=$stop > /dev/null
    if high - final gt final - low
      let first = high - final
      meas tran after min trace from=$&high_at to=$stop > /dev/null
      let second = final - after
    else
      let first = final - low
      meas tran after max trace from=$&low_at to=$stop > /dev/null
      let second = after - final
    end
    if first eq 0
      echo "error: $net does not move after the step"
      quit 1
    end
    if second lt 0
      let second = 0
    end
    let ring = 100 * second / first
    if $at_vref eq 0
      echo "ring_vref_{$loop}_pct = $&ring"
    else
      echo "ring_{$net}_pct = $&ring"
      if ring gt worst
        let worst = ring
      end
    end
  end
  echo "ring_{$loop}_pct = $&worst"
end
.endc
.end
