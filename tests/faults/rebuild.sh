#!/usr/bin/env bash
# Rebuild luprox inside a fault copy and rewrite the corner libraries
set -euo pipefail

# Configure a fresh tree by a relative path, because a copied tree still names the original sources
echo "rebuild: configuring build/fault"
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release > /dev/null
echo "rebuild: building luprox"
cmake --build build/fault --target luprox -j2 > /dev/null

# Rewrite every corner library from the saved fit and index
echo "rebuild: writing the corner libraries"
build/fault/luprox liberty --all-corners --workers 2
