* Extraction that wrote nothing but its title
