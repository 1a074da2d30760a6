* Core level with typed wire loads, for the wire load tests
.subckt discrat_core VDDA VSS DISCH MODE TEST CX PULSE
xwsense  SENSE VSS cparasitic c=27f
xwvbp    VBP   VSS cparasitic c=10f
xwcx     CX    VSS cparasitic c=20f
.ends
