#!/usr/bin/env bash
# Makes a copy of the project's tracked files with one sed expression applied to some of its files.
# usage: benches/variant.sh COPY SED_EXPRESSION FILE...
# With VARIANT_SAME=1 an expression that changes nothing is allowed (the design's own value).
set -euo pipefail
copy=$1 expression=$2
shift 2
mkdir -p "$copy"
git ls-files -z | xargs -0 cp --parents -t "$copy"
for file in "$@"; do
  before=$(md5sum < "$copy/$file")
  sed -i -E "$expression" "$copy/$file"
  [ "$(md5sum < "$copy/$file")" != "$before" ] || [ "${VARIANT_SAME:-0}" = 1 ] || { echo "error: '$expression' changes nothing in $file" >&2; exit 1; }
done
