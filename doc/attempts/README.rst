.. ------------------------------------------------------------------
.. README.rst   Records of attempts at missed limits
.. ------------------------------------------------------------------

==================
Discrat attempts
==================

A record is kept here for each attempt at a limit or condition of the specification that is missed. Every row of the specification that has a bench is met in the run named in the README. One bench condition is not met, and its attempts are recorded in clock_source.rst.
