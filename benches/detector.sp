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
* kickback has not settled by the third strobe, which the bench reads, at
* slow_cold. In the first mismatch sample there, the chopped residual at
* strobes 2, 3, 4, 6 and 10 is 0.100, 0.011, -0.044, -0.071 and -0.074 mV.
* At typical it moves by 0.0003 mV.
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

* ---- search in each swap state ----
* Each trial restarts from the operating point and reads det_out 3.9 ns
* after the third strobe rises, twice the slowest decision seen (slow_cold,
* 0.1 uV from the trip). Every trial goes to detector_trials.txt, and the
* post script finds the trips there, so a search that strays is caught in
* one place.
*
* Swap A bisects +-60 mV. Swap B sees the input reversed, so its trip lies
* within twice the residual of the negative of swap A's, and it bisects
* +-0.469 mV about that point. An end of that bracket is run only when no
* trial has decided on its side, and an end that decides the wrong way
* opens that side out to 60 mV. Both stop once the bracket is below 0.02 mV,
* which is 120 mV / 2^13 (0.0146 mV) from either start.
echo "# state dv_mv out_v vdd_v" > detector_trials.txt
set lo = -60
set hi = 60
foreach state 0 1
  alterparam swap = $state
  set check_ends = 0
  if $state = 1
    let centre = -($lo + $hi) / 2
    let lo_new = centre - 0.46875
    let hi_new = centre + 0.46875
    set lo = "$&lo_new"
    set hi = "$&hi_new"
    set check_ends = 1
  end
  set seen_below = 0
  set seen_above = 0

  * vectors die with their plot, so the search state is kept in variables
  while 1

    * next trial: 0 middle, 1 low end, 2 high end, 3 none
    let width = $hi - $lo
    set next = 0
    if width le 0.02
      set next = 3
      if $check_ends = 1
        if $seen_below = 0
          set next = 1
        else
          if $seen_above = 0
            set next = 2
          end
        end
      end
    end
    if $next = 3
      break
    end
    if $next = 0
      let middle = ($lo + $hi) / 2
      set dv = "$&middle"
    end
    if $next = 1
      set dv = $lo
    end
    if $next = 2
      set dv = $hi
    end

    alterparam dv_mv = $dv
    reset
    tran 50p 32.6n
    meas tran out_v find v(det_out) at=32.5n
    meas tran vdd_v find v(vdd) at=32.5n
    echo "$state $dv $&out_v $&vdd_v" >> detector_trials.txt

    * swap A reads high above its trip, swap B below it
    let above = (out_v gt vdd_v / 2) ne $state
    let below = 1 - above
    if above
      set seen_above = 1
    else
      set seen_below = 1
    end
    if $next = 0
      if above
        set hi = $dv
      else
        set lo = $dv
      end
    end
    if $next = 1
      if above
        set hi = $lo
        set lo = -60
        set check_ends = 0
      end
    end
    if $next = 2
      if below
        set lo = $hi
        set hi = 60
        set check_ends = 0
      end
    end
    unlet out_v vdd_v
  end
end

* ---- CPU time of this run, for the post script ----
shell $ROOT/benches/ngspice_cpu.sh
.endc
.end
