Discrat capacitor array, CREF and CCHK by charge
* ------------------------------------------------------------------
* array.sp   CREF and CCHK from a known charge
* ------------------------------------------------------------------

xarray cref cchk 0 discrat_caparray

* 1 uA for 1 us into each capacitor in turn, as through a switch of
* 1 kOhm. Charging one at a time counts the coupling between the two
* nets in each, as in a conversion, where the other net rests at VSS.
iref   0 cref_in pulse(0 1u 1u 1p 1p 1u 20u)
rref   cref_in cref 1k
ichk   0 cchk_in pulse(0 1u 4u 1p 1p 1u 20u)
rchk   cchk_in cchk 1k
rleakr cref 0 1e15
rleakc cchk 0 1e15

.tran 10n 6u
.meas tran vref_end   find v(cref) at=3.5u
.meas tran vchk_start find v(cchk) at=3.5u
.meas tran vchk_end   find v(cchk) at=5.5u
.meas tran cref_pf    param='1e-12 / vref_end * 1e12'
.meas tran cchk_pf    param='1e-12 / (vchk_end - vchk_start) * 1e12'

* Test-mode offset: CCHK/CREF against 4/9, signed
.meas tran test_offset_pct param='(cchk_pf / cref_pf * 9 / 4 - 1) * 100'

.end
