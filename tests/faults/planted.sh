#!/usr/bin/env bash
# ============================================================================
# planted.sh : each fault patch changes the command its check runs
# ============================================================================
# tests/faults/planted.sh, from the project root after the build
#
# For every [[fault]] patch of signoff/approxeffort.toml, a copy of the
# tracked sources is relinked by tests/faults/build.sh before and after the
# patch, and the two commands must differ. The copy reads the objects of
# build/cmake through a link and writes only its own build/fault.
set -euo pipefail

config=signoff/approxeffort.toml
objects="$PWD/build/cmake"
[ -d "$objects/CMakeFiles" ] || { echo "planted: no build under build/cmake" >&2; exit 1; }
mapfile -t patches < <(sed -n 's/^patch *= *"\([^"]*\)".*/\1/p' "$config")
[ "${#patches[@]}" -gt 0 ] || { echo "planted: $config names no fault patch" >&2; exit 1; }

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0
for patch_file in "${patches[@]}"; do
  [ -f "$patch_file" ] || { echo "planted: $patch_file is missing"; failures=$((failures + 1)); continue; }
  if ! head -n 1 "$patch_file" | grep -qi '^deliberate test bug'; then
    echo "planted: $patch_file does not begin by saying that it is a deliberate test bug"
    failures=$((failures + 1)); continue
  fi

  copy="$scratch/$(basename "$patch_file" .patch)"
  mkdir -p "$copy/build"
  git ls-files -z | tar --null -cf - -T - | tar -xf - -C "$copy"
  ln -s "$objects" "$copy/build/cmake"

  ( cd "$copy" && bash tests/faults/build.sh "$patch_file" > /dev/null ) || { echo "planted: $patch_file: clean build failed"; failures=$((failures + 1)); continue; }
  cp "$copy/build/fault/approxeffort" "$scratch/clean"
  ( cd "$copy" && patch -p1 --quiet < "$patch_file" ) || { echo "planted: $patch_file does not apply"; failures=$((failures + 1)); continue; }
  ( cd "$copy" && bash tests/faults/build.sh "$patch_file" > /dev/null ) || { echo "planted: $patch_file: planted build failed"; failures=$((failures + 1)); continue; }
  if cmp -s "$scratch/clean" "$copy/build/fault/approxeffort"; then
    echo "planted: $patch_file leaves the command unchanged"
    failures=$((failures + 1))
  else
    echo "planted: $patch_file changes the command ($(cmp -l "$scratch/clean" "$copy/build/fault/approxeffort" | wc -l) bytes differ)"
  fi
  rm -rf "$copy"
done
[ "$failures" -eq 0 ]
