#!/usr/bin/env bash
# Rebuild luprox inside a fault copy and rewrite the corner libraries
set -euo pipefail
workers=${WORKERS:-2}

# With no clean library there is nothing a fault can shift, so stop before the build
shopt -s nullglob
clean=(build/lib/*/luprox_*.lib)
[ ${#clean[@]} -gt 0 ] || { echo "rebuild: no clean library in build/lib, every cell is left out at every corner" >&2; exit 1; }

# Configure a fresh tree by a relative path, because a copied tree still names the original sources
echo "rebuild: configuring build/fault"
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release > /dev/null
echo "rebuild: building luprox with $workers jobs"
cmake --build build/fault --target luprox -j"$workers" > /dev/null

# Keep the clean libraries for comparison
rm -rf build/lib-clean
cp -r build/lib build/lib-clean

# Rewrite every corner library from the saved fit and index
echo "rebuild: writing the corner libraries"
build/fault/luprox liberty --all-corners --workers "$workers"

# Show the shift of each corner; a fault that changes no library is no fault
changed=0
for library in build/lib-clean/*/luprox_*.lib; do
  corner=$(basename "$(dirname "$library")")
  echo "rebuild: shift at $corner"
  python3 scripts/liberty_diff.py "$library" "build/lib/$corner/$(basename "$library")" | tail -n 1
  cmp -s "$library" "build/lib/$corner/$(basename "$library")" || changed=1
done
[ "$changed" -eq 1 ] || { echo "rebuild: the fault binary wrote the same libraries" >&2; exit 1; }
