#!/usr/bin/env bash
# ============================================================================
# build.sh : relink the command with a patch's sources recompiled
# ============================================================================
# tests/faults/build.sh PATCH, from the root of a copy of the project
#
# A CMake build folder serves only the tree that configured it, so in a copy
# cmake --build would compile the original sources. The sources that PATCH
# names are compiled here from the copy as it stands, patched or not, and
# linked with the copy's other objects into build/fault/approxeffort.
set -euo pipefail

[ $# -eq 1 ] || { echo "usage: tests/faults/build.sh PATCH" >&2; exit 2; }
patch_file="$1"
objects=build/cmake/CMakeFiles
out=build/fault
[ -f "$patch_file" ] || { echo "fault build: no patch $patch_file" >&2; exit 1; }
[ -d "$objects/approxeffort_core.dir" ] && [ -d "$objects/approxeffort.dir" ] \
  || { echo "fault build: no objects under $objects; build the project first" >&2; exit 1; }

# sources the patch touches
mapfile -t sources < <(sed -n 's|^+++ b/\([^[:space:]]*\).*|\1|p' "$patch_file")
[ "${#sources[@]}" -gt 0 ] || { echo "fault build: $patch_file names no file" >&2; exit 1; }
for source in "${sources[@]}"; do
  # A header would need every object that includes it, which this build does not track.
  case "$source" in
    src/*.cpp) [ -f "$source" ] || { echo "fault build: $source is missing" >&2; exit 1; } ;;
    *) echo "fault build: $patch_file touches $source; only sources under src/ can be rebuilt here" >&2; exit 1 ;;
  esac
done

# compile the touched sources with the project's flags
rm -rf "$out"
mkdir -p "$out/objects"
eigen=$(pkg-config --cflags eigen3)
declare -A rebuilt
for source in "${sources[@]}"; do
  object="$out/objects/$source.o"
  mkdir -p "$(dirname "$object")"
  # shellcheck disable=SC2086
  c++ -O2 -std=c++17 -Wall -Wextra -I src $eigen -c "$source" -o "$object"
  rebuilt["$source"]="$object"
done

# every other object from the copied build
link=()
for target in approxeffort.dir approxeffort_core.dir; do
  while IFS= read -r object; do
    source="${object#"$objects/$target/"}"
    source="${source%.o}"
    if [ -n "${rebuilt[$source]+set}" ]; then
      link+=("${rebuilt[$source]}")
      unset "rebuilt[$source]"
    else
      link+=("$object")
    fi
  done < <(find "$objects/$target" -path '*/src/*' -name '*.cpp.o' | LC_ALL=C sort)
done
[ "${#rebuilt[@]}" -eq 0 ] || { echo "fault build: no object of ${!rebuilt[*]} in the copied build" >&2; exit 1; }

c++ -O2 "${link[@]}" -o "$out/approxeffort" -lcrypto
echo "fault build: recompiled ${sources[*]}; linked $out/approxeffort from ${#link[@]} objects"
