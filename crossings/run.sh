#!/bin/sh
# Shortest benches of each block at the crossing corners; logs, values and exit status go to build/crossings/.
set -eu
out=build/crossings
corners=${CORNERS:-"ss_cold_hv ff_hot_lv ss_hot_lv ff_cold_hv ss_passives_low ff_passives_high"}
benches=${BENCHES:-"iq dc_1ma loop wake retention thin_offset dc_steady psrr"}
rm -rf $out
mkdir -p $out

# JOBS runs at a time, one core each
# Each run leaves its status in a file, so a run that crashes or never ends is caught by the check below.
for corner in $corners; do
    for bench in $benches; do
        echo "$bench $corner"
    done
done | xargs -P "${JOBS:-4}" -n 2 sh -c \
    'signoff sim crossings/annexrail_crossings.toml $0 --corner $1 -j 1 --out '$out'/$0_$1 > '$out'/$0_$1.log 2>&1; echo $? > '$out'/$0_$1.status'

python3 crossings/check.py $out --corners "$corners" --benches "$benches"
