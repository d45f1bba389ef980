* run at typ
