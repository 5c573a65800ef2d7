* sbgr_start
