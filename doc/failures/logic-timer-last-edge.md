# A lock on the acquire timer's last edge was thrown away

The acquire timer's expiry read the registered locked, while lock_detect set locked on that same edge. A start that locked 256 edges after its release was thrown away, locked showed for one cycle beside preset, and on the retry cal_fail and locked rose together, with cal_fail clearing on the next edge. The model counts that edge as in time. With the cases of commit 055b6c5 run on the RTL of commit b94d252, lock_on_timer_last_edge and retry_lock_on_timer_last_edge both missed.

lock_detect now gives the sequencer the edge on which it sets locked, and the expiry leaves that edge out. The logic bench keeps locks 255 and 256 edges after a first release or a retry's release with cal_fail never high, and retries one at 257 edges (logic bench at commit 9fe62e7), and tests/test_sequence.py holds the model's acquire_in_time to an Icarus run at the same three edges.
