# installs what the project calls, and stops when a tool it cannot install is missing
set -euo pipefail

packages="tcl tcl8.6 tcllib tclx8.4 time coreutils procps util-linux git patch"
missing=""
for package in $packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    if [ "$(id -u)" != 0 ]; then
        echo "setup: install the Debian packages$missing" >&2
        exit 1
    fi
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing >/dev/null
fi

status=0
need() {
    local tool=$1 expected=$2 output version
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH; it must be installed with the kit tools ($expected)" >&2
        status=1
        return
    fi
    # The whole output is read before its first lines are taken: head would close
    # the pipe early, and the tool's SIGPIPE would fail this script under pipefail.
    output=$("${@:3}" 2>&1) || true
    version=$(sed -n '1,3p' <<<"$output" | tr '\n' ' ')
    if ! grep -q -- "$expected" <<<"$version"; then
        echo "setup: $tool gives '$version', expected $expected" >&2
        status=1
    fi
}
need ngspice "ngspice-45" ngspice --version
need sta "" sta -version
need yosys "Yosys" yosys -V
need tclsh "" true
need signoff "signoff" signoff help
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd" ]; then
    echo "setup: PDK_ROOT does not hold sky130A with sky130_fd_sc_hd" >&2
    status=1
fi
echo 'package require struct; package require math::statistics; package require json' | tclsh >/dev/null 2>&1 || {
    echo "setup: tclsh cannot load tcllib" >&2
    status=1
}
echo 'package require Tclx' | tclsh >/dev/null 2>&1 || {
    echo "setup: tclsh cannot load Tclx" >&2
    status=1
}
exit $status
