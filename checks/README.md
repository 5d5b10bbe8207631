# Our own checks

This folder holds the checks and measurements that we write ourselves, each with its tests.

| Check | Reads | Tests |
|---|---|---|
| thd.py | the thd_sample lines of a thd bench run.log | tests/checks/test_thd.py |

The SG13G2 rule script comes with the SG13G2 port and the primitive layout check with the primitive sweep, and signoff/pending lists each of them.
