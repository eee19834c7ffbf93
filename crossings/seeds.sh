#!/usr/bin/env bash
# The production bench over its 30 seeds on slow and fast lots.
set -euo pipefail
cd "$(dirname "$0")/.."

SIGNOFF=${SIGNOFF:-signoff}
OUT=build/seeds-corners
JOBS=${JOBS:-4}
mkdir -p "$OUT"

for corner in ss_hot ff_cold; do
	"$SIGNOFF" sim signoff/majtrim.toml production --corner "$corner" --samples 30 --out "$OUT/$corner" -j "$JOBS" \
		| tee "$OUT/$corner.txt"
done
