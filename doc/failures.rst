Design failures
===============

Each failure met while building the lane, with its cause and the fix. The
newest is last.
