Design failures
===============

Each failure met while designing, with its cause and the fix. The newest come last.

FAILURES
