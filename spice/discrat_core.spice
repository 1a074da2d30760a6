* ------------------------------------------------------------------
* discrat_core.spice   Analog core with estimated wire loads
* ------------------------------------------------------------------

.subckt discrat_core VDDA VSS DISCH MODE TEST CX PULSE

* Blocks
xiref     VDDA VSS VBP VBN                         discrat_iref
xmirror   VDDA VSS VBP VBN SENSE                   discrat_mirror
xswitch   VDDA VSS DISCH MODE TEST SENSE CX CREF CCHK discrat_switch
xdetector VDDA VSS VBP VBN SENSE DISCH PULSE       discrat_detector
xarray    CREF CCHK VSS                            discrat_caparray

* Wire loads, estimated from the floorplan
xwsense  SENSE VSS cparasitic c=30f
xwvbp    VBP   VSS cparasitic c=10f
xwvbn    VBN   VSS cparasitic c=10f
xwdisch  DISCH VSS cparasitic c=5f
xwmode   MODE  VSS cparasitic c=5f
xwtest   TEST  VSS cparasitic c=5f
xwcx     CX    VSS cparasitic c=10f
xwpulse  PULSE VSS cparasitic c=10f

.ends discrat_core
