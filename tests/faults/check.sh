#!/usr/bin/env bash
# ============================================================================
# check.sh : run one check with the fault build's command
# ============================================================================
# tests/faults/check.sh PATCH CHECK, from the root of a copy of the project
#
# The command is relinked with the sources that PATCH names, as they stand in
# the copy, so the same line serves the clean copy and the planted one.
# CHECK is factor-mapping or second.
set -euo pipefail

[ $# -eq 2 ] || { echo "usage: tests/faults/check.sh PATCH factor-mapping|second" >&2; exit 2; }
patch_file="$1"
check="$2"
bash tests/faults/build.sh "$patch_file"
command=(build/fault/approxeffort --build build)

# runs STEP: a two-call step, with its decks run between the calls. A step
# whose runs are cached already is called again with its report shown.
runs() {
  local status=0
  "${command[@]}" "$1" > /dev/null || status=$?
  [ "$status" -eq 3 ] || { "${command[@]}" "$1"; return; }
  make --no-print-directory -f mk/runs.mk BUILD=build RUNS="$(cat "build/work/$1.runs")"
  "${command[@]}" "$1"
}

case "$check" in
  factor-mapping)
    runs factor-mapping ;;
  second)
    # Every model file is remade from the copied runs, inv_1 first because
    # the others take its tau, so that no model survives the patch.
    tau_cell=sky130_fd_sc_hd__inv_1
    [ -f "build/model/$tau_cell.json" ] || { echo "fault check: build/model/$tau_cell.json is missing" >&2; exit 1; }
    cells=("$tau_cell")
    for model in build/model/*.json; do
      cell=$(basename "$model" .json)
      [ "$cell" = "$tau_cell" ] || cells+=("$cell")
    done
    for cell in "${cells[@]}"; do
      "${command[@]}" fit "$cell" --design on-cube > /dev/null
    done
    echo "fault check: remade ${#cells[@]} model files with build/fault/approxeffort"
    make --no-print-directory check-second ;;
  *)
    echo "fault check: unknown check $check" >&2; exit 2 ;;
esac
