#!/usr/bin/env bash
# ============================================================================
# deps.sh : install the Debian packages the project uses
# ============================================================================
set -euo pipefail

packages=(build-essential cmake libeigen3-dev libgtest-dev libboost-math-dev libtomlplusplus-dev
          nlohmann-json3-dev gnuplot-nox libssl-dev pkg-config time)

missing=()
for package in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done

if [ ${#missing[@]} -gt 0 ]; then
  echo "installing ${missing[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}" > /dev/null
fi

# tools the flow and sign-off call, which come with the machine
for tool in ngspice sta yosys signoff; do
  command -v "$tool" > /dev/null || { echo "missing tool: $tool"; exit 1; }
done
