#!/bin/sh
# Crossing runs of each block's shortest bench

set -u
config=crossings/espsub_crossings.toml
out=build/crossings
mkdir -p "$out"

# Run the benches side by side, the corners of one bench in turn
for bench in loop startup decision phase vrsettle select_step; do
    (
        for corner in ff_hot_low ss_passive_bcs ff_passive_wcs; do
            echo "== $bench $corner"
            signoff sim "$config" "$bench" --corner "$corner" 2>&1 || echo "failed: $bench $corner"
        done
    ) > "$out/$bench.log" 2>&1 &
done
wait

# Show the figures and any failed run
status=0
for bench in loop startup decision phase vrsettle select_step; do
    grep -E "^== |^$bench |^failed|rror" "$out/$bench.log"
    grep -q "^failed" "$out/$bench.log" && status=1
done
exit $status
