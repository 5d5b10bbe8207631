# Our own checks

This folder holds the checks and measurements that we write ourselves, each with its tests. None is built yet. The THD reduction comes with the integrator, the SG13G2 rule script with the SG13G2 port and the primitive layout check with the primitive sweep, and signoff/pending lists each of them.
