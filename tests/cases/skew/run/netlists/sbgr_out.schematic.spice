* sbgr_out
