#!/usr/bin/env bash
# tools and Python packages for make demo and make check
set -euo pipefail
cd "$(dirname "$0")/.."
python=${PYTHON:-python3}

missing() {
  echo "make: $1" >&2
  exit 1
}

command -v ngspice >/dev/null || missing "ngspice is not installed (ngspice 45 with OSDI is needed)"
command -v signoff >/dev/null || missing "signoff, the sign-off command, is not installed"
[ -n "${PDK_ROOT:-}" ] || missing "PDK_ROOT is not set; it must name the folder that holds the IHP SG13G2 kit (ihp-sg13g2)"
[ -d "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" ] \
  || missing "the IHP SG13G2 kit is missing: $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models does not exist"
command -v "$python" >/dev/null || missing "$python is not installed"

# into the active virtual environment, or else the user's own
"$python" -m pip install -q -r requirements.txt || missing "pip could not install requirements.txt"
