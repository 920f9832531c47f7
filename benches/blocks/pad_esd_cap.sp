pad diodes: ESD capacitance against pad voltage
* ----------------------------------------------------------------------------
* pad_esd_cap.sp    ESD diode capacitance against pad voltage
* ----------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Vp   pad 0 dc 1.0 ac 1
Xhi  vdd pad 0 diodevdd_2kv
Xlo  vdd pad 0 diodevss_2kv
.control
foreach vp 0.9 1.0 1.05 1.1 1.2
  alter vp dc = $vp
  ac lin 1 1e9 1e9
  let cpad = -imag(i(vp))/(2*pi*1e9)
  echo "vpad $vp cpad_ff" $&cpad
  print cpad*1e15
end
.endc
.end
