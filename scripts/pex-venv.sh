#!/usr/bin/env bash
# klayout-pex environment
set -euo pipefail

# klayout-pex publishes wheels for Python 3.12 only, so it gets its own venv
# beside the project's 3.13 one.
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
venv="${PEX_VENV:-$root/build/pex-venv}"
version="${KPEX_VERSION:-0.6.12}"

# find a 3.12 interpreter
is_312() {
    "$1" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' >/dev/null 2>&1
}
if [ -n "${PEX_PYTHON:-}" ]; then
    candidates=("$PEX_PYTHON")
else
    candidates=(python3.12 /root/.pyenv/versions/3.12*/bin/python3.12 /usr/bin/python3.12)
fi
python=""
for candidate in "${candidates[@]}"; do
    if command -v "$candidate" >/dev/null 2>&1 && is_312 "$candidate"; then
        python="$(command -v "$candidate")"
        break
    fi
done
if [ -z "$python" ]; then
    echo "pex-venv: no Python 3.12 interpreter found (tried ${candidates[*]}); klayout-pex needs 3.12" >&2
    exit 1
fi

# reuse a finished install
if [ -x "$venv/bin/kpex" ] && [ -f "$venv/.installed-$version" ]; then
    echo "pex-venv: klayout-pex $version already in $venv"
    exit 0
fi

echo "pex-venv: creating $venv with $python"
rm -rf "$venv"
"$python" -m venv "$venv"
"$venv/bin/pip" install --quiet --upgrade pip
echo "pex-venv: installing klayout-pex $version"
"$venv/bin/pip" install --quiet "klayout-pex==$version"
"$venv/bin/kpex" --version
touch "$venv/.installed-$version"
echo "pex-venv: done"
