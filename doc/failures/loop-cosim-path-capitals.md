# loop bench: a run folder with capitals hung the open-loop run

- Seen: `.ci/run` on a clean clone in `mktemp -d`'s folder
  (/tmp/tmp.kGIIccJg8H, 2026-12-22 from 21:13 UTC): the loop bench at ff
  stopped in its first open-loop run (open_a) right after the operating
  point, both ngspice threads waiting (pthread_cond_wait, the main thread in
  the Icarus shim's cr_yield_to_sim, Icarus's thread in run_vvp) and no CPU
  used for 57 minutes, until the run was stopped by hand. Its log said
  ".../tmp.kgiiccjg8h/.../logic_open.vvp: Unable to open input file." and
  "mismatched XSPICE/co-simulator input counts: 4/0". The runs before it
  (CI19, CI20) were cloned into lowercase folders and passed.
- Cause: ngspice lowercases the path given to d_cosim (Known facts about the
  tools and the kit), and the bench gave the logic's vvp file by its
  absolute path. vvp then had no file and ended at once. The shim's thread
  then answers each step with a signal and a wait without ever taking the
  shared mutex, so a signal can be lost and both threads wait for ever.
  Signoff's 110-minute limit on the bench would have failed the run.
- Fix: the deck names the vvp file by its file name alone. ngspice runs in
  the run folder that holds it. A file name with capitals of its own stops
  the bench at once. A check with the d_cosim deck of the logic's ngspice
  test, in /tmp/CapsCheck (2026-12-22 about 22:15 UTC): the bare name loaded the
  logic (lock at 120 ns); the absolute path printed the same "Unable to
  open" line and no lock.
