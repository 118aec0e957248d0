#!/bin/sh
# run from the project root: sh tests/measure/run.sh
#
# Every deck here lists its checks in comment lines of the form
#   *@ CASE FIGURE VALUE TOLERANCE
#   *@ CASE FIGURE fails
# A case starts where the deck echoes "case CASE". A "fails" check needs the
# figure line to be printed in that case with no number after the equals sign.

ROOT=$(pwd)
export ROOT
log=${TMPDIR:-/tmp}/measure.$$.log
report=${TMPDIR:-/tmp}/measure.$$.report
: > "$report"

for deck in tests/measure/*.sp; do
  name=$(basename "$deck" .sp)
  ngspice -b "$deck" > "$log" 2>&1
  awk -v deck="$name" '
    FNR == NR {
      if ($1 == "*@") {
        count++
        check_case[count] = $2
        check_figure[count] = $3
        check_value[count] = $4
        check_tolerance[count] = $5
      }
      next
    }
    $1 == "case" && NF == 2 { current = $2; seen[current] = 1; next }
    /^[A-Za-z_][A-Za-z_0-9]* *= */ {
      split($0, part, "=")
      figure = part[1]
      gsub(/ /, "", figure)
      value = substr($0, index($0, "=") + 1)
      gsub(/^ +| +$/, "", value)
      key = current SUBSEP figure
      printed[key] = 1
      result[key] = value
    }
    END {
      number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
      if (count == 0) print "fail " deck ": no checks"
      for (i = 1; i <= count; i++) {
        label = deck "/" check_case[i] " " check_figure[i]
        key = check_case[i] SUBSEP check_figure[i]
        if (!seen[check_case[i]]) { print "fail " label ": case did not run"; continue }
        if (!printed[key]) { print "fail " label ": not printed"; continue }
        got = result[key]
        if (check_value[i] == "fails") {
          if (got ~ number) print "fail " label ": printed " got ", expected no value"
          else print "pass " label ": no value"
          continue
        }
        if (got !~ number) { print "fail " label ": printed \"" got "\""; continue }
        difference = got - check_value[i]
        if (difference < 0) difference = -difference
        if (difference <= check_tolerance[i]) print "pass " label " = " got
        else print "fail " label " = " got ", expected " check_value[i] " +- " check_tolerance[i]
      }
    }
  ' "$deck" "$log" | tee -a "$report"
done

passed=$(grep -c '^pass ' "$report")
failed=$(grep -c '^fail ' "$report")
rm -f "$log" "$report"
echo "$passed passed, $failed failed"
if [ "$failed" -ne 0 ] || [ "$passed" -eq 0 ]; then
  exit 1
fi
