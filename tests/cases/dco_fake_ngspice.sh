#!/bin/sh
# Stands in for "ngspice -b dco.sp" in a run folder. A run at a 2 ps largest step (or every
# run, with DCO_FAKE_STOP=always) stops on its step; with DCO_FAKE_STOP=op a run from the
# operating point (start 0) finds none; any other writes a table and ends.
if [ "$DCO_FAKE_STOP" = op ] && grep -q '^\.param start=0$' setup.inc; then
    echo 'Error: Transient op failed, timestep too small'
    echo 'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "band5"'
    echo 'tran_end ='
    exit 0
fi
if [ "$DCO_FAKE_STOP" = always ] || grep -q '^\.param step=2e-12$' setup.inc; then
    echo 'doAnalyses: TRAN:  Timestep too small; time = 5e-10, timestep = 1.25e-22: trouble with node "hi"'
    echo 'tran_end = 5e-10'
    exit 0
fi
printf 'time v(lane0) v(xdco.vr)\n0 0 0.43\n5e-10 0.7 0.43\n1e-09 0 0.43\n' > dco.dat
echo 'idco_avg = 9.5e-03'
echo 'tran_end = 1e-09'
