Detector bench: trip of the duty detector in both swap states, bisection
* ----------------------------------------------------------------------------
* detector.sp    chopped offset of the duty detector
* ----------------------------------------------------------------------------
.include circuits/dutydet.sp

* ---- supply ----
Vsup   vdd 0 {vdd}

* ---- filter inputs ----
* DC levels about vdd/2 through the clock buffer's 30 ohm stand for the two
* clock averages, and the operating point starts the filters settled. The
* comparator's kickback is periodic and capacitive, so it adds no DC shift
* that a longer run would build up.
.param dv_mv=0 swap=0
Vinp   sp 0 {vdd/2 + dv_mv*0.5e-3}
Vinn   sn 0 {vdd/2 - dv_mv*0.5e-3}
Rinp   sp ckp 30
Rinn   sn ckn 30

* ---- strobe and swap from logic ----
Vclk   sclk 0 pulse(0 {vdd} 3n 50p 50p 6.35n 12.8n)
Rclk   sclk det_clk 100
Vswap  sswap 0 {swap*vdd}
Rswap  sswap det_swap 100

* ---- detector ----
Xdet   ckp ckn det_clk det_swap det_out vdd 0 dutydet

* ---- synchroniser input as load ----
Xlp    sync det_out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xln    sync det_out 0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1

.control
set num_threads=1

* ---- bisection in each swap state ----
* Each trial restarts from the operating point and reads det_out after the
* third strobe. Every trial goes to detector_trials.txt, and the post script
* finds the trips there, so a search that strays is caught in one place.
echo "# state dv_mv out_v vdd_v" > detector_trials.txt
foreach state 0 1
  alterparam swap = $state
  set lo = -60
  set hi = 60
  set out_lo = 0
  let step = 0
  while step < 15
    if step = 0
      let dv = $lo
    else
      if step = 1
        let dv = $hi
      else
        let dv = ($lo + $hi) / 2
      end
    end
    set dv = "$&dv"
    alterparam dv_mv = $dv
    reset
    tran 50p 38n
    meas tran out_v find v(det_out) at=38n
    meas tran vdd_v find v(vdd) at=38n
    echo "$state $dv $&out_v $&vdd_v" >> detector_trials.txt

    * vectors die with their plot, so the search state is kept in variables
    let high = out_v gt vdd_v / 2
    if step = 0
      set out_lo = "$&high"
    end
    if step > 1
      if high eq $out_lo
        set lo = $dv
      else
        set hi = $dv
      end
    end
    unlet out_v vdd_v
    let step = step + 1
  end
end
.endc
.end
