* upmix_iqtank
