#!/bin/sh
# Shortest benches of each block at the crossing corners, four runs at a time; logs go to build/crossings/.
set -e
out=build/crossings
mkdir -p $out
for corner in ss_cold_hv ff_hot_lv ss_hot_lv ff_cold_hv ss_passives_low ff_passives_high; do
    for bench in iq dc_1ma loop wake retention thin_offset; do
        echo "$bench $corner"
    done
done | xargs -P ${JOBS:-4} -n 2 sh -c \
    'signoff sim crossings/annexrail_crossings.toml $0 --corner $1 --out '$out'/$0_$1 > '$out'/$0_$1.log 2>&1 || true'
grep -h -E '^row' $out/*.log | sort
