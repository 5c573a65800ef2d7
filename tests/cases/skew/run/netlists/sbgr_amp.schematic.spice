* sbgr_amp
