* run at the corner
