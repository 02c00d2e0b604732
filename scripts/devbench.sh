#!/usr/bin/env bash
# Run a converter or trim bench outside signoff: devbench.sh CORNER FOLDER COMMAND...
set -euo pipefail
corner=$1 folder=$2
shift 2
make -s header CORNER="$corner" build/dev/cells.spice
mkdir -p "$folder"
cp build/dev/.spiceinit "$folder/"
declare -A vdd=([tt]=1.2 [ss_cold]=1.08 [ff_hot]=1.32 [ss_hot]=1.08 [ff_hot_low]=1.08)
declare -A temp=([tt]=27 [ss_cold]=0 [ff_hot]=85 [ss_hot]=85 [ff_hot_low]=85)
export PDK=ihp-sg13g2 SIGNOFF_DIR=$(realpath "$folder") SIGNOFF_CORNER=$corner
export SIGNOFF_HEADER=$(realpath build/dev/header_$corner.spice) SIGNOFF_NETLIST=$(realpath build/dev/cells.spice)
export SIGNOFF_VDD=${vdd[$corner]} SIGNOFF_VDDD=${vdd[$corner]} SIGNOFF_TEMP=${temp[$corner]} SIGNOFF_SEED=
exec "$@"
