* Extracted core with a labelled net in lower case
Cw0 sense VSS 3f
Cw1 SENSE vss 2f
