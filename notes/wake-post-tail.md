# wake: the figures' script read the outcome after the power-down tail

Seen: the first wake run with the power-down tail (signoff sim signoff/raplock.toml wake --corner
tt --samples 0, schematic) printed cal_ok = 0, trim_code = 32 and a free-running error of 8.15%,
although READY had risen at 5.268 us and the IP had locked.

Cause: raplock/post.py read CAL_OK and the final TRIM code at the last point of the record; EN
now falls in the tail, which clears the logic (CAL_OK low, TRIM back to its first trial code 32),
and the free-running window was then looked for at code 32.

Fix: post.py reads CAL_OK and the chosen code just before EN falls. Rerun on the same record:
cal_ok = 1, trim_code = 42, free-running error 0.07%.
