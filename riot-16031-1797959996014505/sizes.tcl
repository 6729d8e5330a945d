set sizes {devices
