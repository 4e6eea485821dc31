# Film, wire and MIM tables over temperature (use case 2)
