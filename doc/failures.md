# Design failures

Each failure met while the blocks and benches were built: what went wrong, why, and what fixed it.
Entries are in the order they were met; each names the bench and corner that showed it.

