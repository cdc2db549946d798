# CPU seconds of the ngspice process that runs this from a deck's .control section
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
  pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
if [ "$pid" -le 1 ]; then
  echo "error: cputime.sh was not started by ngspice" >&2
  exit 1
fi
awk -v tick="$(getconf CLK_TCK)" '{ printf "cpu_s = %.1f\n", ($14 + $15) / tick }' /proc/$pid/stat
