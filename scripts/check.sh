# the tests, the fixed sample, its own checks and signoff, each stage timed
set -uo pipefail
cd "$(dirname "$0")/.."
export TMPDIR=/tmp
TIMEFORMAT='stage time: %R s wall, %U s user, %S s system'
failed=0

stage() {
    local name=$1
    shift
    echo "== stage $name"
    time "$@"
    local status=$?
    if [ $status -ne 0 ]; then
        echo "== stage $name failed with exit status $status"
        failed=1
    fi
    return 0
}

echo "== signoff/pending"
cat signoff/pending
stage pending tclsh scripts/pending.tcl signoff/pending
stage tests tclsh tests/all.tcl
stage devices ./bin/chillvt devices
stage sample ./bin/chillvt ci
stage left_out tclsh scripts/pending.tcl signoff/pending build/lib/run.tcl
stage three_state ./bin/chillvt check_three_state
stage three_state_library ./bin/chillvt check_three_state tt_025C_1v80 libs/library/chillvt_tt_025C_1v80.lib library
stage path ./bin/chillvt check_path
stage path_library ./bin/chillvt check_path tt_025C_1v80 libs/library/chillvt_tt_025C_1v80.lib library
stage driver_matrix ./bin/chillvt driver_matrix
stage driver_matrix_library ./bin/chillvt driver_matrix tt_025C_1v80 libs/library/chillvt_tt_025C_1v80.lib library
stage synth ./bin/chillvt check_synth
stage synth_library ./bin/chillvt check_synth library mapping
stage synth_library_spice ./bin/chillvt check_synth tt_025C_1v80 libs/library/chillvt_tt_025C_1v80.lib library
stage fanout ./bin/chillvt fanout
stage cases ./bin/chillvt check_cases
stage signoff signoff run signoff/chillvt.toml
stage edge_signoff ./bin/chillvt check_edge
stage library signoff run signoff/library.toml
stage report ./bin/chillvt report build/reports/summary.md

if [ $failed -ne 0 ]; then
    echo "check: a stage failed"
    exit 1
fi
echo "check: all stages passed"
