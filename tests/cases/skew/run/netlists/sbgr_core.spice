* sbgr_core, extracted by Magic
