Design failures
===============

Each entry is a failure met while the filter was built, with its cause and the fix.

