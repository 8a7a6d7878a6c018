# Shared by the record scripts that run benches in copies of the project; sourced, not run.

# copy_project DIR: the project's tracked files and the drawn stage's GDS, copied into DIR
copy_project() {
  mkdir -p "$1/build"
  git ls-files -z | xargs -0 cp --parents -t "$1"
  cp build/rc_stage.gds "$1/build/"
}

# run_cm_and_loop WORK VARIANT CORNERS LOOP_BENCH: in the copy WORK/VARIANT, the cm bench and then
# the loop bench of benches/records.toml at CORNERS, one core; the output goes to WORK/log_VARIANT
run_cm_and_loop() {
  (cd "$1/$2" && {
    signoff sim signoff/alyribbonamp.toml cm --corner "$3" -j 1
    signoff sim benches/records.toml "$4" --corner "$3" -j 1
  } > "$1/log_$2" 2>&1)
}
