# prints the Threads line of the nearest ngspice process above this shell
pid=$$
while [ "$pid" -gt 1 ]; do
    pid=$(awk '/^PPid:/ {print $2}' /proc/$pid/status)
    if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
        grep '^Threads:' /proc/$pid/status
        exit 0
    fi
done
echo "no ngspice process above the shell"
