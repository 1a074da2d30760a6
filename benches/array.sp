Discrat capacitor array, CREF and CCHK by charge
* ------------------------------------------------------------------
* array.sp   CREF and CCHK from a known charge
* ------------------------------------------------------------------

xarray cref cchk 0 discrat_caparray

* 1 uA for 1 us into each capacitor, as through a switch of 1 kOhm
iref   0 cref_in pulse(0 1u 1u 1p 1p 1u 10u)
rref   cref_in cref 1k
ichk   0 cchk_in pulse(0 1u 1u 1p 1p 1u 10u)
rchk   cchk_in cchk 1k
rleakr cref 0 1e15
rleakc cchk 0 1e15

.tran 10n 3u
.meas tran vref_end find v(cref) at=2.5u
.meas tran vchk_end find v(cchk) at=2.5u
.meas tran cref_pf param='1e-12 / vref_end * 1e12'
.meas tran cchk_pf param='1e-12 / vchk_end * 1e12'

.end
