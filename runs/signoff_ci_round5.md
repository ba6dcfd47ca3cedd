# Whole CI run, round 5

Command, as CI has it, in a fresh clone of main at commit c30cb84 beside a copy of the shared folder, with an empty HOME, on 8 cores:

    rm -rf /tmp/ci && mkdir /tmp/ci && git clone -q . /tmp/ci/main && cp -r ../shared /tmp/ci/shared
    cd /tmp/ci/main && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run

It built everything, passed `make test` (100 passed, 0 failed), checked the channel model and ran `signoff run signoff/lane.toml`, which ended SIGNOFF OPEN (31 of 44 spec items passed) with every failing row on the pending list, and exited 0. Wall time 18.8 minutes (1,125 s by the script's own clock), CPU time 125.7 minutes (7,494 s user and 48 s system), under 150.

Since round 4 (`runs/signoff_ci_round4.md`) the changes were: the three pending rows that no longer failed were taken off and the others given round 4's figures; the block characterisation is measured once a corner and kept in build/cache for the other of the lane and model benches (each model bench's `characterise.log` says that it took the lane's); and the offset tools read a slicer's searched trim codes through one function. Every figure of the round-4 table came out the same to the last printed digit (PRBS, eye, energy, model agreement and errors, estimated error rate, offset rows, decision and interpolator rows), so that table stands for this run, and the CPU time fell by 51 minutes, most of it the characterisation no longer measured twice.

All figures are from the schematic, except the model rows, which come from the model with block figures measured at the corner, and the offset rows, whose codes come from the logic trained on the model.
