# Listed misses of own tests

Cases of the project's own tests that fail and stay in the suite are listed here with what they show and why they are not mended. None is listed at present.

| Case | What it shows | Why it is not mended |
|---|---|---|
