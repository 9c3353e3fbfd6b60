* rail_filter
