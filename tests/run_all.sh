#!/usr/bin/env bash
# Measurement tests and every sign-off configuration side by side, then one closing count.
set -u
cd "$(dirname "$0")/.."
mkdir -p build
python=${PYTHON:-python3}
passed=0
failed=0

# MEASUREMENT TESTS AND SIGN-OFF
# Every configuration and the tests run side by side, each into its own log, which is printed
# when all have ended, so that pytest and signoff/pa_core.toml overlap the long sign-off of
# signoff/pa.toml.
configs=()
for config in signoff/*.toml; do
  case $config in *.limits.toml) continue ;; esac
  configs+=("$config")
done
$python -m pytest -q -p no:cacheprovider tests > build/pytest.log 2>&1 &
pytest_pid=$!
signoff_pids=()
for config in "${configs[@]}"; do
  signoff run "$config" > "build/$(basename "$config" .toml).signoff.log" 2>&1 &
  signoff_pids+=($!)
done

wait "$pytest_pid"
pytest_status=$?
cat build/pytest.log
tally=$(tail -n 1 build/pytest.log)
count() { echo "$tally" | grep -oE "[0-9]+ $1" | grep -oE '[0-9]+' | head -n 1; }
tests_passed=$(count passed); tests_failed=$(count failed); tests_errors=$(count error)
tests_passed=${tests_passed:-0}
if [ "$tests_passed" -eq 0 ]; then
  echo "pytest ran no passing test"
  failed=$((failed + 1))
fi
passed=$((passed + tests_passed))
failed=$((failed + ${tests_failed:-0} + ${tests_errors:-0}))
if [ "$pytest_status" -ne 0 ] && [ -z "${tests_failed}${tests_errors}" ]; then
  echo "pytest exited with $pytest_status and counted no failure"
  failed=$((failed + 1))
fi

for index in "${!configs[@]}"; do
  config=${configs[$index]}
  wait "${signoff_pids[$index]}"
  status=$?
  cat "build/$(basename "$config" .toml).signoff.log"
  if [ "$status" -eq 0 ]; then
    passed=$((passed + 1))
  else
    echo "$config: signoff ended neither PASS nor OPEN"
    failed=$((failed + 1))
  fi
done

# SPREAD OF THE POWER CODES over the corners, from the sign-off run of signoff/pa.toml
if $python doc/datasheet_table.py build/signoff/pa/spec/values.csv "this make test" --modes; then
  passed=$((passed + 1))
else
  echo "the power-mode table could not be printed from build/signoff/pa/spec/values.csv"
  failed=$((failed + 1))
fi

# OPEN ITEMS
echo "Open items (signoff/pending):"
if [ -s signoff/pending ]; then
  cat signoff/pending
else
  echo "none"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
