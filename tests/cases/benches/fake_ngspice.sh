#!/bin/bash
# ---------------------------------------------------------------------------
# fake_ngspice.sh      stand-in for ngspice -p with broken answers
# ---------------------------------------------------------------------------

# FAKE_NGSPICE picks the answer to each measurement: silent (none), garbled
# (a number that does not parse), nan, or exit (stops before the deck).

mode=${FAKE_NGSPICE:-silent}
[ "$mode" = exit ] && exit 3

while IFS= read -r line; do
  words=($line)
  case "${words[0]}" in
    echo)
      echo "${line#echo }" ;;
    meas)
      name=${words[2]} ;;
    print)
      name=${words[1]} ;;
    quit)
      exit 0 ;;
    *)
      name= ;;
  esac
  if [ -n "${name:-}" ]; then
    case "$mode" in
      garbled) echo "$name = 1.2.3" ;;
      nan)     echo "$name = nan" ;;
    esac
  fi
  name=
done
