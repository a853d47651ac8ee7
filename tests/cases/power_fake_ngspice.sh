#!/bin/sh
# Stands in for "ngspice -b DECK": prints the canned log POWER_FAKE_LOG and, when
# POWER_FAKE_TABLE is set, leaves that table as the run's power.dat.
cat "$POWER_FAKE_LOG"
if [ -n "$POWER_FAKE_TABLE" ]; then cp "$POWER_FAKE_TABLE" power.dat; fi
exit 0
