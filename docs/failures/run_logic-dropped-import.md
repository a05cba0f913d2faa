# run_logic: an import dropped as unused that a re-run needs

- Seen: a review commit (bbef759) removed `import shutil` from tb/run_logic.py as unused after
  need_tool moved to tb/logic_build.py. run_case still removes a case's old folder with
  shutil.rmtree, so a second run of the logic bench into the same folder (a case folder left by
  the run before) would end in a NameError; a fresh folder, as every CI run and make test uses,
  never reaches the line, so nothing failed.
- Cause: the import was judged by the function that moved, not by a search of the file for the
  name; no test ran the bench twice into one folder.
- Fix: the import is back (commit 468356f), and tests/test_logic_bench.py runs the bench twice into one
  folder (it fails with the import removed, passes with it). The logic bench ran whole afterwards with its cases
  several at a time (signoff sim run build/dev/pj_logic of 2026-12-22, 32 cases, 0 failures), and
  the clean-clone CI run of 8aadf48 passed with it.
