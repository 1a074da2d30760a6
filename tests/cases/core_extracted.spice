* Extracted core, typed for the wire load tests
.subckt discrat_core VDDA VSS DISCH MODE TEST CX PULSE
Cw0 SENSE VSS 30f
Cw1 SENSE VBP 2f
Cw2 VBP VSS 12.5f
Cw3 CX VSS 8e-15
Cw4 PULSE DISCH 1.5f
+
.ends
