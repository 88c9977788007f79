* bias start-up from EN after a slow and a fast VIN ramp
.include ../cells/bias.spice

* supplies, slow and fast ramp
vsupplyslow slow_supply 0 pwl(0 0 100u {vdd})
rslow_supply slow_supply vin_slow 1
vsupplyfast fast_supply 0 pwl(0 0 1u {vdd})
rfast_supply fast_supply vin_fast 1

* VREF through 1 kohm, EN through 50 ohm
vref_source ref_source 0 1.2
rref_slow ref_source vref_slow 1k
rref_fast ref_source vref_fast 1k
ven_source en_source 0 pwl(0 0 101u 0 101.001u {vlogic})
ren_slow en_source en_slow 50
ren_fast en_source en_fast 50

xslow en_slow vref_slow sea spfm szcd spwm ssense sramp sentry sshutdown vin_slow 0 bias
xfast en_fast vref_fast fea fpfm fzcd fpwm fsense framp fentry fshutdown vin_fast 0 bias

* consumer diodes behind ammeters
vslowea sea slea 0
vslowpfm spfm slpfm 0
vslowzcd szcd slzcd 0
vslowpwm spwm slpwm 0
vslowsense ssense slsense 0
vslowramp sramp slramp 0
vslowentry sentry slentry 0
xdslowea slea slea 0 0 sg13_hv_nmos w=1u l=2u
xdslowpfm slpfm slpfm 0 0 sg13_hv_nmos w=1u l=2u
xdslowzcd slzcd slzcd 0 0 sg13_hv_nmos w=1u l=2u
xdslowpwm slpwm slpwm 0 0 sg13_hv_nmos w=1u l=2u
xdslowsense slsense slsense 0 0 sg13_hv_nmos w=1u l=2u
xdslowramp slramp slramp 0 0 sg13_hv_nmos w=1u l=2u
xdslowentry slentry slentry 0 0 sg13_hv_nmos w=1u l=2u
vfastea fea flea 0
vfastpfm fpfm flpfm 0
vfastzcd fzcd flzcd 0
vfastpwm fpwm flpwm 0
vfastsense fsense flsense 0
vfastramp framp flramp 0
vfastentry fentry flentry 0
xdfastea flea flea 0 0 sg13_hv_nmos w=1u l=2u
xdfastpfm flpfm flpfm 0 0 sg13_hv_nmos w=1u l=2u
xdfastzcd flzcd flzcd 0 0 sg13_hv_nmos w=1u l=2u
xdfastpwm flpwm flpwm 0 0 sg13_hv_nmos w=1u l=2u
xdfastsense flsense flsense 0 0 sg13_hv_nmos w=1u l=2u
xdfastramp flramp flramp 0 0 sg13_hv_nmos w=1u l=2u
xdfastentry flentry flentry 0 0 sg13_hv_nmos w=1u l=2u

.save i(vslowea) i(vslowpfm) i(vslowzcd) i(vslowpwm) i(vslowsense) i(vslowramp) i(vslowentry)
.save i(vfastea) i(vfastpfm) i(vfastzcd) i(vfastpwm) i(vfastsense) i(vfastramp) i(vfastentry)
.save i(vsupplyslow) i(vsupplyfast)

.control
tran 5n 111u 0 10n
linearize
let late = time ge 110u
* a current that never starts counts as unsettled over the whole window
foreach ramp slow fast
  let settle_us = 0
  let outputs = 0
  foreach output ea pfm zcd pwm sense ramp entry
    let final = mean(i(v$ramp$output) * late) / mean(late)
    let outputs = outputs + final
    let outside = abs(i(v$ramp$output) - final) gt 0.05 * final
    let last = (vecmax(time * outside) - 101u) * 1e6
    if final lt 0.5u
      let last = 10
    end
    if last gt settle_us
      let settle_us = last
    end
  end
  let supply = mean(i(vsupply$ramp) * late) / mean(late)
  let total_ua = (-supply - outputs) * 1e6
  print settle_us
  print total_ua
end
.endc
.end
