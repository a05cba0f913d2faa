# spice_run: ngspice read a half-written .spiceinit and loaded no device model

**Seen.** In a designer's run of bench slicer_offset (benches/slicer_offset.py --dev, decks
started from several threads in one run folder), one ngspice run loaded no OSDI model and
failed on its first BSIM-CMG device (dev runs, build/dev/h3; under signoff it
cannot happen: signoff sets SPICE_USERINIT_DIR to its own file).

**Cause.** benches/spice_run.py wrote the run folder's .spiceinit afresh before every deck; a
run starting in another thread at that moment read it half written. benches/blocks/dac.py's
two-thread sweeps share the same path.

**Fix.** spice_run writes .spiceinit only when it is missing or differs, and then whole under
another name and renamed over it (os.replace), so no reader ever sees a partial file; the
bench's own work-around (setting SPICE_USERINIT_DIR in dev runs) is removed.
