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
* its leaves' own (make wireloads before commit d92cdbb, C only)
xwsense  SENSE VSS cparasitic c=1.8f
xwvbp    VBP   VSS cparasitic c=15.2f
xwvbn    VBN   VSS cparasitic c=17.6f
xwdisch  DISCH VSS cparasitic c=6.9f
xwmode   MODE  VSS cparasitic c=1.4f
xwtest   TEST  VSS cparasitic c=1.4f
xwcx     CX    VSS cparasitic c=6.6f
xwpulse  PULSE VSS cparasitic c=3.3f
xwcref   CREF  VSS cparasitic c=0.9f
xwcchk   CCHK  VSS cparasitic c=1.8f

.ends discrat_core
