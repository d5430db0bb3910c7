#!/usr/bin/env bash
# Read every Liberty file below a folder with OpenSTA and Yosys
set -uo pipefail

folder=${1:?usage: read_libraries.sh FOLDER [PENDING]}
pending=${2:-signoff/pending}
here=$(cd "$(dirname "$0")" && pwd)
shopt -s nullglob
libraries=("$folder"/*/*.lib)

# No library at all fails, unless the pending list holds that miss with its reason
if [ ${#libraries[@]} -eq 0 ]; then
  row=$(grep -m1 '^luprox-own:libraries:none ' "$pending" 2>/dev/null)
  if [ -n "$row" ]; then
    echo "read_libraries: no Liberty file below $folder, a listed miss: $row"
    exit 0
  fi
  echo "read_libraries: no Liberty file below $folder" >&2
  exit 1
fi

failures=0
for library in "${libraries[@]}"; do
  # Read with OpenSTA; any warning or error line fails
  sta_out=$(LUPROX_LIBRARY="$library" sta -no_init -no_splash -exit "$here/read_library.tcl" 2>&1)
  sta_status=$?
  if [ $sta_status -ne 0 ] || grep -qiE '^\[?(warning|error)' <<<"$sta_out" || ! grep -q '^read_library: [1-9]' <<<"$sta_out"; then
    echo "read_libraries: OpenSTA on $library (exit $sta_status):" >&2
    echo "$sta_out" >&2
    failures=$((failures + 1))
  else
    echo "read_libraries: OpenSTA read $library"
  fi

  # Read with Yosys
  yosys_out=$(yosys -q -p "read_liberty -lib $library" 2>&1)
  yosys_status=$?
  if [ $yosys_status -ne 0 ] || grep -qiE 'warning|error' <<<"$yosys_out"; then
    echo "read_libraries: Yosys on $library (exit $yosys_status):" >&2
    echo "$yosys_out" >&2
    failures=$((failures + 1))
  else
    echo "read_libraries: Yosys read $library"
  fi
done

echo "read_libraries: ${#libraries[@]} libraries, $failures failures"
[ $failures -eq 0 ]
