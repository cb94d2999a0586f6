#!/bin/sh
# Python 3.11 finder
# Runs the first Python 3.11 found with its arguments. pyenv shims need
# PYENV_ROOT, which an empty HOME does not give, so the versions folder is tried too.
for candidate in "$(command -v python3.11)" "${PYENV_ROOT:-/root/.pyenv}"/versions/3.11*/bin/python3.11 /usr/local/bin/python3.11 /usr/bin/python3.11; do
    if [ -x "$candidate" ] && "$candidate" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' 2>/dev/null; then
        exec "$candidate" "$@"
    fi
done
echo "python.sh: no Python 3.11 found" >&2
exit 1
