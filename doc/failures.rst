Design failures
===============

Each failure met while building CATRAC, with its cause and the fix that was made.
