# shell functions of the benches that run ngspice jobs side by side; sourced, never run

# calls COMMAND ITEM for every item, at most LIMIT at once, and waits for all of them;
# each command reports its own result, so the exit codes are not collected here
run_side_by_side() {
  local limit=$1 command=$2 item running=0
  shift 2
  for item in "$@"; do
    if [ $running -ge "$limit" ]; then
      wait -n || true
      running=$((running - 1))
    fi
    $command "$item" &
    running=$((running + 1))
  done
  while [ $running -gt 0 ]; do
    wait -n || true
    running=$((running - 1))
  done
}
