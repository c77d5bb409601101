revmac_ota open-loop gain and compute-phase loop gain, broken at the line pin
* ---------------------------------------------------------------- supplies and bias
vdd  vdd  0 {vdd}
vref vref 0 {vref}
vpd  pd   0 0
vrst rst  0 0
xbias pd vcm vcmp ibias vdd 0 vbn vcn vcp vfold vref revmac_bias

* ---------------------------------------------------------------- amplifier
* The AC source drives the line pin, and the network below sees 15 fF standing in for that pin
* (the printed cpin is the measured value).
xota  line out vcm rst pd ibias vdd 0 vbn vcn vcp vfold revmac_ota
vinj  line hold dc 0 ac 1
lhold hold linex 1e9
chold hold 0 1

* ---------------------------------------------------------------- compute-phase network
* cu is 280 fF for every weight 1, 29 fF for every weight 0 (floating plates in series with 2 fF each).
.param cu=280f
cf    linex out   280f
cu    linex 0     {cu}
cwire linex 0     30f
cpin  linex 0     15f
cdac  out   0     100f
* DC path that sets OUT to VCM plus voff, as the reset would. voff is never exactly zero,
* because the off reset switch shows a false capacitance at VDS = 0 at ss -40 C.
voff  out   offs  dc 0
rdc   offs  linex 1e8

.option method=gear reltol=1e-4
.control
set num_threads=1
foreach load 280f 29f
  alter cu = $load
  foreach vo 0.002 0.275 0.55
    alter voff dc = $vo
    op
    echo "cu = $load out_v = $&v(out)"
    ac dec 40 1 1g
    let a = v(out)/v(line)
    let t = -v(linex)/v(line)
    let amag = abs(a)
    let tmag = abs(t)
    let adb = db(a)
    let tph = 180/pi*cph(t)
    meas ac a0_db find adb at=100
    meas ac ugf when amag=1
    meas ac fc when tmag=1
    meas ac phc find tph when tmag=1
    meas ac ph0 find tph at=10
    let cin = abs(imag(i(vinj))/(2*pi*frequency))
    meas ac cpin_f find cin at=1e6
    echo "a0_db = $&a0_db ugf_hz = $&ugf fc_hz = $&fc ph_at_fc = $&phc ph_dc = $&ph0 cpin = $&cpin_f"
    destroy all
  end
end
.endc
.end
