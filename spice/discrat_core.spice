* ------------------------------------------------------------------
* discrat_core.spice   Analog core with its wire loads
* ------------------------------------------------------------------

.subckt discrat_core VDDA VSS DISCH MODE TEST CX PULSE

* Blocks
xiref     VDDA VSS VBP VBN                         discrat_iref
xmirror   VDDA VSS VBP VBN SENSE                   discrat_mirror
xswitch   VDDA VSS DISCH MODE TEST SENSE CX CREF CCHK discrat_switch
xdetector VDDA VSS VBP VBN SENSE DISCH PULSE       discrat_detector
xarray    CREF CCHK VSS                            discrat_caparray

* VDDA decoupling, whose gate also gives the VSS net the gate area that
* the kit's antenna ratio needs against the array's grounded cover
xdecap    VDDA VSS VDDA VDDA sg13_lv_pmos w=5u l=2u ng=1 m=1

* Wire loads between blocks, from the extraction of the drawn core less
* its leaves' own (make wireloads on the drawn core after commit fbb9df9, C only)
xwsense  SENSE VSS cparasitic c=13.3f
xwvbp    VBP   VSS cparasitic c=29.2f
xwvbn    VBN   VSS cparasitic c=28.9f
xwdisch  DISCH VSS cparasitic c=3.6f
xwmode   MODE  VSS cparasitic c=0.7f
xwtest   TEST  VSS cparasitic c=0.7f
xwcx     CX    VSS cparasitic c=2.4f
xwpulse  PULSE VSS cparasitic c=2.2f
xwcref   CREF  VSS cparasitic c=0.3f
xwcchk   CCHK  VSS cparasitic c=0.7f

.ends discrat_core
