.. ------------------------------------------------------------------
.. README.rst   Records of attempts at missed limits
.. ------------------------------------------------------------------

==================
Discrat attempts
==================

A record is kept here for each attempt at a limit of the specification that is missed. Every row of the specification that has a bench is met on the schematic in the run named in the README, so no attempt has been recorded yet.
