#!/usr/bin/env bash
# Each block's shortest bench at the crossings of the specification's ranges,
# with nominal devices (--samples 0): the seeds run at the five corners.
set -euo pipefail
cd "$(dirname "$0")/.."

SIGNOFF=${SIGNOFF:-signoff}
OUT=build/crossings
BENCHES="openloop headroom trim decision testnet kick monitor lvlshift startup follow"
mkdir -p "$OUT"

# supply and temperature crossings
"$SIGNOFF" sim signoff/majtrim.toml $BENCHES --corner ss_cold --at vdd=3.6 --samples 0 --out "$OUT/ss_cold_3v6" -j 4 \
	| tee "$OUT/ss_cold_3v6.txt"
"$SIGNOFF" sim signoff/majtrim.toml $BENCHES --corner ff_hot --at vdd=3.0 --samples 0 --out "$OUT/ff_hot_3v0" -j 4 \
	| tee "$OUT/ff_hot_3v0.txt"

# passives against transistors
for corner in ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_wcs; do
	"$SIGNOFF" sim crossings/passives.toml $BENCHES --corner "$corner" --samples 0 --out "$OUT/$corner" -j 4 \
		| tee "$OUT/$corner.txt"
done
