#!/usr/bin/env bash
# A SHELL for make that logs every recipe line's wall and CPU time (user + sys of it and all the
# processes it waited for), to find where the check spends its cores:
#   make check SHELL=flow/cpu_shell.sh CPU_LOG=$PWD/build/cpu.log
#   sort -t$'\t' -k2 -rn build/cpu.log | head
# Arguments are what make gives its shell: the flags of .SHELLFLAGS, then the command.
set -u
log=${CPU_LOG:-/dev/null}
cmd=${!#}
t0=$(date +%s.%N)
TIMEFORMAT='%U %S'
{ time bash "$@" 2>&3 ; } 3>&2 2>"$log.$$" ; rc=${PIPESTATUS[0]}
u=0 s=0
[ -s "$log.$$" ] && read -r u s < "$log.$$"
rm -f "$log.$$"
printf '%.0f\t%.0f\t%s\n' "$(echo "$(date +%s.%N) - $t0" | bc)" "$(echo "${u:-0} + ${s:-0}" | bc)" "$(echo "$cmd" | tr '\n\t' '  ' | cut -c1-160)" >> "$log"
exit "$rc"
