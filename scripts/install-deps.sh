#!/usr/bin/env bash
# Install the Debian packages that luprox builds and tests with
set -euo pipefail

packages=(
  cmake g++ make git patch python3
  libeigen3-dev libceres-dev libtomlplusplus-dev libcli11-dev nlohmann-json3-dev
  libfmt-dev libssl-dev libgtest-dev gnuplot-nox
)

# Check the tools that come with the machine
for tool in ngspice sta yosys signoff; do
  command -v "$tool" >/dev/null || { echo "install-deps: $tool is not on PATH" >&2; exit 1; }
done

# Check what is missing first, so a ready machine needs no network
missing=()
for package in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done

if [ ${#missing[@]} -eq 0 ]; then
  echo "install-deps: all ${#packages[@]} packages present"
  exit 0
fi

echo "install-deps: installing ${missing[*]}"
sudo_cmd=()
[ "$(id -u)" -eq 0 ] || sudo_cmd=(sudo)
"${sudo_cmd[@]}" apt-get update -qq
DEBIAN_FRONTEND=noninteractive "${sudo_cmd[@]}" apt-get install -y -qq --no-install-recommends "${missing[@]}"
