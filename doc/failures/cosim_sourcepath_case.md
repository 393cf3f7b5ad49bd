# Patched co-simulation shim not found under a path with capitals

## What failed

`.ci/run` in a fresh clone under /tmp/ci.UWKR stopped at the co-simulation library with "patched shim not used". vlnggen had compiled the stock verilator_shim.cpp.

## Cause

The build folder's .spiceinit put the patched shim first with `set sourcepath = ( ... )`. ngspice's `set` lowercases its value, so the entry read /tmp/ci.uwkr/main/build/cosim/shim, a folder that does not exist, and the search fell through to the stock sources. Earlier clones sat under lowercase paths, which hid it.

## Fix

The rule writes `setcs sourcepath`, which keeps the case, as vlnggen does for its own flags. The check on the log that names the patched shim stays, so a wrong shim still stops the build.

## Runs

`ngspice -p` in the build folder with an empty HOME, printing $sourcepath with `set` and with `setcs`, then `.ci/run` in a fresh clone again.
