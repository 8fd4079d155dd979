# Device tables
