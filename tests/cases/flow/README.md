# Flow report cases

These four reports were copied unchanged from `build/flow/` after a run of `flow/run.sh` at
commit ebfdfbc. The tests change single lines or counts in their own copies.
