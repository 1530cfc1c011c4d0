#!/usr/bin/env bash
# Ring study of every cell
set -u
cd "$(dirname "$0")/.."
source scripts/steps.sh
workers="${WORKERS:-$(nproc)}"

# list the built cells and the study's corners
cells=$(python -c 'from epoch_sentry import config
library = config.Library()
print(" ".join(library.cell_names(library.built)))')
corners=$(python -c 'from epoch_sentry import config
print(" ".join(config.Library().ring["corners"]))')
if [ -z "$cells" ] || [ -z "$corners" ]; then
  echo "rings: no cells or no ring corners in config/library.toml" >&2
  exit 1
fi

# both parts of one cell at one corner per step, one corner at a time
total=$(( $(wc -w <<< "$cells") * $(wc -w <<< "$corners") ))
count=0
for corner in $corners; do
  for cell in $cells; do
    count=$((count + 1))
    echo "-- ring study $count of $total"
    step "ring study of $cell at $corner" \
      python -m epoch_sentry ring --part both --cell "$cell" --corner "$corner" --workers "$workers"
  done
done
finish rings
